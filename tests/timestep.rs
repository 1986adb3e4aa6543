use std::path::{Path, PathBuf};

use kilodaydrift::characterise::domain::DELAY_RESOLUTION_S;
use kilodaydrift::characterise::simulate::Simulator;
use kilodaydrift::characterise::{Figure, Point, LOAD_MAX_F, LOAD_MIN_F, SLEW_MAX_S, SLEW_MIN_S};
use kilodaydrift::corners;
use kilodaydrift::flow::Context;
use kilodaydrift::liberty::kit::KitHeader;
use kilodaydrift::spice;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The largest step at its hardest points: the heaviest load (150 fF per unit of drive) with the
/// fastest input and with the slowest slew that the domain keeps, and the same slews at the lightest
/// load, at both modes and at every held state of the nominal mode. Halving the step must move no delay or transition by more than the
/// resolution that the declared domain assumes.
#[test]
fn halving_the_step_moves_no_delay_or_transition_past_the_resolution() {
    let context = Context::load(root(), "kdd_hvt").unwrap();
    let modes: [&[&str]; 2] = [&["fresh_nominal", "aged_hold_nominal_held"], &["fresh_safe"]];
    let scratch: PathBuf = std::env::temp_dir().join(format!("kilodaydrift-timestep-{}", std::process::id()));
    let mut work = Vec::new();
    for names in modes {
        for cell in &context.cells {
            work.push((names, cell));
        }
    }
    let rows: Vec<Vec<(String, f64, f64)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = work
            .iter()
            .map(|(names, cell)| {
                let (context, scratch) = (&context, &scratch);
                scope.spawn(move || {
                    let corners: Vec<_> = names.iter().map(|name| corners::corner(root(), name).unwrap()).collect();
                    let fresh = &corners[0];
                    let kit = KitHeader::nearest("tt", fresh.vdd, fresh.temp).unwrap();
                    let folder = scratch.join(format!("{}_{}", fresh.name, cell.name));
                    let netlist = folder.join("fresh.sp");
                    std::fs::create_dir_all(&folder).unwrap();
                    std::fs::write(&netlist, cell.netlist(&context.wrappers, &context.shifts(cell, fresh).unwrap(), "fresh").unwrap()).unwrap();
                    let header = spice::header("tt", fresh.vdd, fresh.temp).unwrap();
                    let mut simulator = Simulator::start(&cell.name, &folder.join("run"), cell, &kit, fresh.vdd, &header, &netlist).unwrap();
                    let mut rows = Vec::new();
                    for site in kilodaydrift::characterise::sites(&corners, cell).unwrap() {
                        let corner = &site.corner;
                        simulator.enter(&site.label(), Some(&context.shifts(&site.cell, corner).unwrap())).unwrap();
                        for (slew, load) in [SLEW_MIN_S, SLEW_MAX_S].into_iter().flat_map(|slew| [(slew, LOAD_MAX_F), (slew, LOAD_MIN_F)]) {
                            let load = (load * cell.drive * 1e18).round() as i64;
                            let point = Point { arc: 0, slew: (slew * 1e15).round() as i64, load };
                            let coarse = simulator.measure(&point, 1.0).unwrap();
                            let fine = simulator.measure(&point, 2.0).unwrap();
                            for figure in Figure::ALL {
                                let what = format!("{} {} at {} ps, {} {}", site.cell.name, corner.name, slew * 1e12, load as f64 * 1e-3, figure.name());
                                rows.push((what, figure.of(&coarse), figure.of(&fine) - figure.of(&coarse)));
                            }
                        }
                    }
                    rows
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap()).collect()
    });
    let rows: Vec<(String, f64, f64)> = rows.into_iter().flatten().collect();
    for (what, value, moved) in &rows {
        println!("{what}: {:.3} ps, moved {:+.4} ps", value * 1e12, moved * 1e12);
    }
    let worst = rows.iter().max_by(|a, b| a.2.abs().total_cmp(&b.2.abs())).unwrap();
    assert!(rows.iter().all(|row| row.2.is_finite()));
    assert!(worst.2.abs() <= DELAY_RESOLUTION_S, "halving the step moved {} by {:.4} ps", worst.0, worst.2 * 1e12);
    std::fs::remove_dir_all(&scratch).ok();
}
