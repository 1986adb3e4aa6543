use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use kilodaydrift::cells::Cell;
use kilodaydrift::corners;
use kilodaydrift::flow::{self, Context, Run};
use kilodaydrift::liberty::characterise::{log_axis, run_job, Axes, Job, Point, LOAD_MAX_F, LOAD_MIN_F, SLEW_MAX_S, SLEW_MIN_S};
use kilodaydrift::liberty::kit::KitHeader;
use kilodaydrift::liberty::reader;
use kilodaydrift::spice;
use kilodaydrift::verify::{self, Bench};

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

#[test]
fn cell_without_a_domain_is_left_out_and_verify_judges_the_rest() {
    // inv_1 starts on the refined axes of the committed fresh_nominal sample, and inv_4 on a 3 x 3
    // grid; with a single round nothing is refined, so inv_4 has no domain and must be left out.
    let mut context = Context::load(root(), "kdd_hvt").unwrap();
    let scratch = scratch("forced-miss");
    context.build = scratch.join("build");
    let sample = reader::read(&root().join("liberty/samples/kdd_hvt__fresh_nominal.lib")).unwrap();
    let inv_1 = sample.cells.iter().find(|cell| cell.name == "kdd_hvt__inv_1").unwrap();
    let axes = |table: &kilodaydrift::liberty::Table| Axes { slews: table.index_1.iter().map(|slew| (slew * 1e15).round() as i64).collect(), loads: table.index_2.iter().map(|load| (load * 1e18).round() as i64).collect() };
    let coarse = Axes { slews: log_axis(SLEW_MIN_S, SLEW_MAX_S, 3, 1e-15), loads: log_axis(LOAD_MIN_F * 4.0, LOAD_MAX_F * 4.0, 3, 1e-18) };
    let start: BTreeMap<String, Axes> = [("kdd_hvt__inv_1".to_string(), axes(&inv_1.arcs[0].cell_rise)), ("kdd_hvt__inv_4".to_string(), coarse.clone())].into();
    let mut run = Run::new(kilodaydrift::jobs::workers(), false, "ci");
    run.rounds = 1;
    run.start = Some(start);
    let done = flow::characterise(&context, &["aged_hold_nominal_held0".to_string()], &run).unwrap();

    // on 2, 34.6 and 600 fF no load of inv_4 is both clear of zero and within the slew axis
    assert_eq!(done.left_out.len(), 2, "{:?}", done.left_out);
    assert!(done.left_out[0].starts_with("ci:liberty:kdd_hvt__inv_4/fresh_nominal/present "), "{}", done.left_out[0]);
    assert!(done.left_out[1].starts_with("ci:liberty:kdd_hvt__inv_4/aged_hold_nominal_held0/present "), "{}", done.left_out[1]);
    assert!(done.left_out[0].contains("domain in mode nominal is empty after 1 rounds"), "{}", done.left_out[0]);
    let written = reader::read(&context.library_path("aged_hold_nominal_held0")).unwrap();
    assert_eq!(written.cells.iter().map(|cell| cell.name.as_str()).collect::<Vec<_>>(), ["kdd_hvt__inv_1"]);
    assert_eq!(done.modes[0].axes["kdd_hvt__inv_4"], coarse, "no axis point is added without a round to simulate it");

    // the bench judges inv_1 and names inv_4 as absent; unlisted, the absence is an error
    let corner = corners::corner(root(), "aged_hold_nominal_held0").unwrap();
    let bench = Bench { header: spice::header("tt", corner.vdd, corner.temp).unwrap(), corner, folder: scratch.join("verify"), netlist: None };
    let listed: BTreeSet<(String, String)> = ["fresh_nominal", "aged_hold_nominal_held0"].iter().map(|corner| ("kdd_hvt__inv_4".to_string(), corner.to_string())).collect();
    let outcome = verify::unseen(&context, &bench, &listed, None).unwrap();
    assert!(outcome.bound_ratio.is_none(), "a corner with a netlist is judged in shift only");
    assert!(outcome.shift_points.unwrap() <= 0.5, "{:?}", outcome.shift_points);
    assert!(outcome.notes.iter().any(|note| note.contains("kdd_hvt__inv_4")), "{:?}", outcome.notes);
    assert!(outcome.rows.iter().any(|row| row.contains("kdd_hvt__inv_1")) && !outcome.rows.iter().any(|row| row.contains("kdd_hvt__inv_4")));
    assert!(verify::unseen(&context, &bench, &BTreeSet::new(), None).unwrap_err().0.contains("kdd_hvt__inv_4"));
    std::fs::remove_dir_all(&scratch).ok();
}
