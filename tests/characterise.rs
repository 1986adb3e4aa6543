use std::path::{Path, PathBuf};

use kilodaydrift::cells::Cell;
use kilodaydrift::corners;
use kilodaydrift::flow::Context;
use kilodaydrift::liberty::characterise::{run_job, Job, Point};
use kilodaydrift::liberty::kit::KitHeader;
use kilodaydrift::spice;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    std::env::temp_dir().join(format!("kilodaydrift-{name}-{}", std::process::id()))
}

#[test]
fn measurement_that_never_triggers_stops_the_cell() {
    let cell = Cell::load(root(), "kdd_hvt", "inv_1").unwrap();
    let corner = corners::corner(root(), "fresh_nominal").unwrap();
    let kit = KitHeader::nearest("tt", corner.vdd, corner.temp).unwrap();
    let folder = scratch("stuck");
    let job = Job {
        cell: &cell,
        corner: &corner,
        header: spice::header("tt", corner.vdd, corner.temp).unwrap(),
        netlist: root().join("tests/cases/stuck/kdd_hvt__inv_1.sp"),
        folder: folder.clone(),
        points: vec![Point { arc: 0, slew: 86_603, load: 8_660 }],
    };
    let problem = run_job(&job, &kit, &cell.arcs(), &cell.states()).unwrap_err().0;
    assert!(problem.contains("never triggered") && problem.contains("deck.sp"), "{problem}");
    assert!(folder.join("deck.sp").is_file() && folder.join("deck.log").is_file());
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn aged_delay_matches_a_literal_deck() {
    // The tool's own path (engine, wrapper, aged netlist, characterisation deck) at one point,
    // against a hand-written deck of kit devices with the shift as a literal gate source.
    let context = Context::load(root(), "kdd_hvt").unwrap();
    let cell = context.cells.iter().find(|cell| cell.name == "kdd_hvt__inv_1").unwrap();
    let corner = corners::corner(root(), "aged_hold_nominal_held0").unwrap();
    let kit = KitHeader::nearest("tt", corner.vdd, corner.temp).unwrap();
    let folder = scratch("second");
    let netlist = folder.join("netlist.sp");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(&netlist, cell.netlist(&context.wrappers, &context.shifts(cell, &corner).unwrap(), "aged").unwrap()).unwrap();
    let header = spice::header("tt", corner.vdd, corner.temp).unwrap();
    let point = Point { arc: 0, slew: 86_603, load: 8_660 };
    let job = Job { cell, corner: &corner, header: header.clone(), netlist, folder: folder.join("tool"), points: vec![point] };
    let tool = run_job(&job, &kit, &cell.arcs(), &cell.states()).unwrap().measured[&point];

    let literal = std::fs::read_to_string(root().join("tests/cases/literal/inv_1_held.sp")).unwrap();
    let deck = literal.replacen('\n', &format!("\n{header}"), 1);
    let outcome = spice::run(&folder.join("literal"), &deck).unwrap();
    let rise = spice::take(&outcome, "rise_delay", &folder).unwrap();
    let fall = spice::take(&outcome, "fall_delay", &folder).unwrap();
    assert!((tool.rise.delay / rise - 1.0).abs() < 0.005, "rise: tool {:e}, literal {rise:e}", tool.rise.delay);
    assert!((tool.fall.delay / fall - 1.0).abs() < 0.005, "fall: tool {:e}, literal {fall:e}", tool.fall.delay);
    std::fs::remove_dir_all(&folder).ok();
}
