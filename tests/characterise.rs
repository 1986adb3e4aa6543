use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use kilodaydrift::cells::Cell;
use kilodaydrift::corners::{self, Sample};
use kilodaydrift::flow::{self, Context, Run};
use kilodaydrift::characterise::simulate::Simulator;
use kilodaydrift::characterise::{log_axis, Axes, Point, LOAD_MAX_F, LOAD_MIN_F, SLEW_MAX_S, SLEW_MIN_S};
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

fn fresh_netlist(context: &Context, cell: &Cell, folder: &Path) -> PathBuf {
    let fresh = corners::corner(root(), "fresh_nominal").unwrap();
    let path = folder.join(format!("{}.sp", cell.name));
    std::fs::create_dir_all(folder).unwrap();
    std::fs::write(&path, cell.netlist(&context.wrappers, &context.shifts(cell, &fresh).unwrap(), "fresh").unwrap()).unwrap();
    path
}

#[test]
fn measurement_that_never_triggers_stops_the_cell() {
    let cell = Cell::load(root(), "kdd_hvt", "inv_1").unwrap();
    let corner = corners::corner(root(), "fresh_nominal").unwrap();
    let kit = KitHeader::nearest("tt", corner.vdd, corner.temp).unwrap();
    let folder = scratch("stuck");
    let header = spice::header("tt", corner.vdd, corner.temp).unwrap();
    let mut simulator = Simulator::start("kdd_hvt__inv_1 in mode nominal", &folder, &cell, &kit, corner.vdd, &header, &root().join("tests/cases/stuck/kdd_hvt__inv_1.sp")).unwrap();
    let point = Point { arc: 0, slew: 86_603, load: 8_660 };
    let problem = simulator.run("fresh_nominal", None, &[point]).unwrap_err().0;
    assert!(problem.starts_with("kdd_hvt__inv_1 in mode nominal at fresh_nominal, arc 0 at 86603 fs and 8660 aF: measure e1d never triggered"), "{problem}");
    assert!(problem.contains("session.log"), "{problem}");
    drop(simulator);
    assert!(folder.join("deck.sp").is_file() && folder.join("session.log").is_file());
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn a_process_that_dies_keeps_the_points_it_finished() {
    let context = Context::load(root(), "kdd_hvt").unwrap();
    let cell = context.cells.iter().find(|cell| cell.name == "kdd_hvt__inv_1").unwrap();
    let corner = corners::corner(root(), "fresh_nominal").unwrap();
    let kit = KitHeader::nearest("tt", corner.vdd, corner.temp).unwrap();
    let folder = scratch("dies");
    let netlist = fresh_netlist(&context, cell, &folder.join("netlists"));
    let header = spice::header("tt", corner.vdd, corner.temp).unwrap();
    let mut simulator = Simulator::start("kdd_hvt__inv_1 in mode nominal", &folder.join("run"), cell, &kit, corner.vdd, &header, &netlist).unwrap();
    let first = Point { arc: 0, slew: 86_603, load: 8_660 };
    simulator.run("fresh_nominal", None, &[first]).unwrap();
    // the process is killed from inside while the next point's transient is queued
    std::process::Command::new("kill").arg("-9").arg(simulator.pid().to_string()).status().unwrap();
    let problem = simulator.run("fresh_nominal", None, &[Point { arc: 0, slew: 5_000, load: 500 }]).unwrap_err().0;
    assert!(problem.starts_with("kdd_hvt__inv_1 in mode nominal: ngspice"), "{problem}");
    assert!(problem.contains("while running '"), "{problem}");
    drop(simulator);
    let kept = std::fs::read_to_string(folder.join("run/points.csv")).unwrap();
    assert_eq!(kept.lines().count(), 2, "{kept}");
    assert!(kept.lines().nth(1).unwrap().starts_with("fresh_nominal,0,86603,8660,"), "{kept}");
    assert!(folder.join("run/session.log").is_file());
    std::fs::remove_dir_all(&folder).ok();
}

#[test]
fn aged_delay_matches_a_literal_deck_and_the_aged_netlist() {
    // The tool's own path (engine, wrapper, shifts altered into the fresh netlist, testbench) at one
    // point, against a hand-written deck of kit devices with the shift as a literal gate source,
    // and against the aged netlist that signoff simulates, loaded as it stands.
    let context = Context::load(root(), "kdd_hvt").unwrap();
    let cell = context.cells.iter().find(|cell| cell.name == "kdd_hvt__inv_1").unwrap();
    let corner = corners::corner(root(), "aged_hold_nominal_held").unwrap();
    let kit = KitHeader::nearest("tt", corner.vdd, corner.temp).unwrap();
    let folder = scratch("second");
    let fresh = fresh_netlist(&context, cell, &folder.join("fresh"));
    let aged = folder.join("aged.sp");
    let shifts = context.shifts(&cell.variant(&[false]).unwrap(), &corner).unwrap();
    std::fs::write(&aged, cell.netlist(&context.wrappers, &shifts, "aged").unwrap()).unwrap();
    let header = spice::header("tt", corner.vdd, corner.temp).unwrap();
    let point = Point { arc: 0, slew: 86_603, load: 8_660 };
    let mut altered = Simulator::start("altered", &folder.join("altered"), cell, &kit, corner.vdd, &header, &fresh).unwrap();
    let tool = altered.run(&corner.name, Some(&shifts), &[point]).unwrap().0[&point];
    let mut loaded = Simulator::start("loaded", &folder.join("loaded"), cell, &kit, corner.vdd, &header, &aged).unwrap();
    let netlist = loaded.run(&corner.name, None, &[point]).unwrap().0[&point];
    for (what, a, b) in [("rise", tool.rise.delay, netlist.rise.delay), ("fall", tool.fall.delay, netlist.fall.delay), ("rise slew", tool.rise.transition, netlist.rise.transition), ("fall slew", tool.fall.transition, netlist.fall.transition)] {
        assert!((a - b).abs() < 1e-15, "{what}: altered {a:e}, aged netlist {b:e}");
    }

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
    let mut run = Run::new(kilodaydrift::jobs::workers(), false, Sample::Ci);
    run.rounds = 1;
    run.start = Some(start);
    let done = flow::characterise(&context, &["aged_hold_nominal_held".to_string()], &run).unwrap();

    // on 2, 34.6 and 600 fF no load of inv_4 is both clear of zero and within the slew axis, so the
    // fresh cell and both held variants are left out, each keyed by the configuration that judges it
    assert_eq!(done.left_out.len(), 3, "{:?}", done.left_out);
    assert!(done.left_out[0].starts_with("ci:liberty:kdd_hvt__inv_4/fresh_nominal/present "), "{}", done.left_out[0]);
    assert!(done.left_out[1].starts_with("ci_held:liberty:kdd_hvt__inv_4__held0/aged_hold_nominal_held/present "), "{}", done.left_out[1]);
    assert!(done.left_out[2].starts_with("ci_held:liberty:kdd_hvt__inv_4__held1/aged_hold_nominal_held/present "), "{}", done.left_out[2]);
    assert!(done.left_out[0].contains("domain in mode nominal is empty after 1 rounds"), "{}", done.left_out[0]);
    let written = reader::read(&context.library_path("aged_hold_nominal_held")).unwrap();
    assert_eq!(written.cells.iter().map(|cell| cell.name.as_str()).collect::<Vec<_>>(), ["kdd_hvt__inv_1__held0", "kdd_hvt__inv_1__held1"]);
    assert_eq!(done.modes[0].axes["kdd_hvt__inv_4"], coarse, "no axis point is added without a round to simulate it");
    let text = std::fs::read_to_string(context.library_path("aged_hold_nominal_held")).unwrap();
    assert!(text.contains("/* kdd_hvt__inv_1 held at A = 0 in the static modes of mission hold */\n    cell (\"kdd_hvt__inv_1__held0\")"), "the variant's comment gives its held levels");

    // the bench judges inv_1's variants and names inv_4's as absent; unlisted, the absence is an error
    let corner = corners::corner(root(), "aged_hold_nominal_held").unwrap();
    let bench = Bench { header: spice::header("tt", corner.vdd, corner.temp).unwrap(), corner, folder: scratch.join("verify"), netlist: None };
    let listed: BTreeSet<(String, String)> = [("kdd_hvt__inv_4", "fresh_nominal"), ("kdd_hvt__inv_4__held0", "aged_hold_nominal_held"), ("kdd_hvt__inv_4__held1", "aged_hold_nominal_held")].iter().map(|(cell, corner)| (cell.to_string(), corner.to_string())).collect();
    let outcome = verify::unseen(&context, &bench, &listed, None).unwrap();
    assert!(outcome.bound_ratio.is_none(), "a corner with a netlist is judged in shift only");
    assert!(outcome.shift_points.unwrap() <= 0.5, "{:?}", outcome.shift_points);
    assert!(outcome.notes.iter().any(|note| note.contains("kdd_hvt__inv_4__held1")), "{:?}", outcome.notes);
    assert!(outcome.rows.iter().any(|row| row.contains("kdd_hvt__inv_1__held0")) && outcome.rows.iter().any(|row| row.contains("kdd_hvt__inv_1__held1")));
    assert!(!outcome.rows.iter().any(|row| row.contains("kdd_hvt__inv_4")));
    assert!(verify::unseen(&context, &bench, &BTreeSet::new(), None).unwrap_err().0.contains("kdd_hvt__inv_4"));
    std::fs::remove_dir_all(&scratch).ok();
}
