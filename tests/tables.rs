use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use kilodaydrift::tables::check::{self, compare, differenced, read_rows, shift_direction, shift_identity, small_signal_matrix, terminal_matrix, worst, Compared, ENTRIES};
use kilodaydrift::tables::playback::{self, draw_points, load_points, table3d_text};
use kilodaydrift::tables::{axes, flavour, sweep, Bias, Curve, Parts, Quantity, Table, FLAVOURS};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("kilodaydrift-tables-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

fn close(a: f64, b: f64, tolerance: f64) -> bool {
    (a - b).abs() <= tolerance * b.abs().max(1e-30)
}

// A TABLE WORKED BY HAND
// Each axis has three evenly spaced nodes, and the data are u(vgs) v(vds) w(vbs) z(dvt). Every pass of
// the interpolation is homogeneous in its data, so the lookup is U V W Z, each the one-dimensional
// monotone cubic of its own three values. Node slopes (Fritsch and Butland inside, the shape-keeping
// rule at the ends), per volt:
//   u = 1, 2, 5 on 0, 1, 2:          secants 1, 3;    slopes 0 (end rule gives 0), 1.5, 4
//   v = 2, 3, 7 on 0, 1, 2:          secants 1, 4;    slopes 0 (end rule gives -0.5), 1.6, 5.5
//   w = 3, 4, 6 on -2, -1, 0:        secants 1, 2;    slopes 0.5, 4/3, 2.5
//   z = 1, 1.5, 4 on 0, 0.05, 0.1:   secants 10, 50;  slopes 0 (end rule gives -10), 50/3, 70
// With h00 = 2t^3 - 3t^2 + 1, h10 = t^3 - 2t^2 + t, h01 = -2t^3 + 3t^2, h11 = t^3 - t^2:
//   U(0.5)   = 0.5*1 + 0.125*0 + 0.5*2 - 0.125*1.5                   = 1.3125,   U' = 1.125
//   U(1.5)   = 0.5*2 + 0.125*1.5 + 0.5*5 - 0.125*4                   = 3.1875,   U' = 3.125
//   V(1.25)  = 0.84375*3 + 0.140625*1.6 + 0.15625*7 - 0.046875*5.5   = 3.5921875, V' = 3.08125
//   W(-1.5)  = 0.5*3 + 0.125*0.5 + 0.5*4 - 0.125*4/3                 = 3.3958333, W' = 1.0416667
//   W(-0.25) = 0.15625*4 + 0.046875*4/3 + 0.84375*6 - 0.140625*2.5   = 5.3984375
//   Z(0.075) = 0.5*1.5 + 0.125*(50/3)*0.05 + 0.5*4 - 0.125*70*0.05    = 2.4166667, Z' = 53.333333
// Its 16 corners are 1 or 5, times 2 or 7, times 3 or 6, times 1 or 4, and all differ.
const U: [f64; 3] = [1.0, 2.0, 5.0];
const V: [f64; 3] = [2.0, 3.0, 7.0];
const W: [f64; 3] = [3.0, 4.0, 6.0];
const Z: [f64; 3] = [1.0, 1.5, 4.0];

fn table_of(axes: [Vec<f64>; 4], value: impl Fn([usize; 4]) -> f64) -> Table {
    let points: usize = axes.iter().map(Vec::len).product();
    let mut table = Table { flavour: flavour("nfet_01v8").unwrap(), temp: 85.0, models: "models.spice".into(), models_sha256: "0".into(), provenance: "test".into(), axes, values: vec![0.0; points * 5], parts: Parts::none() };
    for (offset, quantity) in Quantity::ALL.iter().enumerate() {
        for l in 0..table.axes[3].len() {
            for k in 0..table.axes[2].len() {
                for j in 0..table.axes[1].len() {
                    for i in 0..table.axes[0].len() {
                        let index = table.index(*quantity, [i, j, k, l]);
                        table.values[index] = (offset + 1) as f64 * value([i, j, k, l]);
                    }
                }
            }
        }
    }
    table
}

fn hand_table() -> Table {
    table_of([vec![0.0, 1.0, 2.0], vec![0.0, 1.0, 2.0], vec![-2.0, -1.0, 0.0], vec![0.0, 0.05, 0.1]], |[i, j, k, l]| U[i] * V[j] * W[k] * Z[l])
}

#[test]
fn lookup_matches_the_hand_worked_values_off_the_grid_in_every_axis() {
    let table = hand_table();
    let sample = table.lookup(Quantity::Id, &Bias { vgs: 0.5, vds: 1.25, vbs: -1.5, dvt: 0.075 }).unwrap();
    let (u, v, w, z) = (1.3125, 3.5921875, 3.3958333333, 2.4166666667);
    assert!(close(sample.value, u * v * w * z, 1e-9), "{}", sample.value);
    let gradient = [1.125 * v * w * z, u * 3.08125 * w * z, u * v * 1.0416666667 * z, u * v * w * 53.333333333];
    for axis in 0..4 {
        assert!(close(sample.gradient[axis], gradient[axis], 1e-8), "axis {axis}: {} against {}", sample.gradient[axis], gradient[axis]);
    }

    // second quantity holds twice the data
    let charge = table.lookup(Quantity::Qg, &Bias { vgs: 0.5, vds: 1.25, vbs: -1.5, dvt: 0.075 }).unwrap();
    assert!(close(charge.value, 2.0 * u * v * w * z, 1e-9));
}

#[test]
fn lookup_matches_the_hand_worked_values_in_the_last_interval_of_every_axis() {
    let table = hand_table();
    let sample = table.lookup(Quantity::Id, &Bias { vgs: 1.5, vds: 1.25, vbs: -0.25, dvt: 0.075 }).unwrap();
    let expected = 3.1875 * 3.5921875 * 5.3984375 * 2.4166666667;
    assert!(close(sample.value, expected, 1e-9), "{} against {expected}", sample.value);
    assert!(close(sample.gradient[0], 3.125 * 3.5921875 * 5.3984375 * 2.4166666667, 1e-8));
}

#[test]
fn lookup_returns_the_node_values_on_the_grid_and_at_the_far_edges() {
    let table = hand_table();
    let at = table.lookup(Quantity::Id, &Bias { vgs: 2.0, vds: 0.0, vbs: 0.0, dvt: 0.1 }).unwrap();
    assert!(close(at.value, 5.0 * 2.0 * 6.0 * 4.0, 1e-12));
    let at = table.lookup(Quantity::Id, &Bias { vgs: 1.0, vds: 1.0, vbs: -1.0, dvt: 0.05 }).unwrap();
    assert!(close(at.value, 2.0 * 3.0 * 4.0 * 1.5, 1e-12));
}

#[test]
fn monotone_data_give_a_monotone_lookup_along_every_axis() {
    let nodes = [vec![0.0, 0.4, 0.5, 1.0, 2.0], vec![0.0, 0.1, 1.0, 1.1, 2.0], vec![-2.0, -1.0, -0.5, -0.1, 0.0], vec![0.0, 0.03, 0.06, 0.1, 0.15]];
    let table = table_of(nodes.clone(), |[i, j, k, l]| {
        let steep = [0.0, 0.0, 1.0, 1.0, 1.0][i];
        steep * 10.0 + (j as f64).powi(3) + [0.0, 0.1, 5.0, 5.1, 9.0][k] + [0.0, 0.0, 0.0, 2.0, 2.0][l] * (1.0 + j as f64)
    });
    let middle = [0.73, 0.57, -0.77, 0.07];
    for axis in 0..4 {
        let (first, last) = (nodes[axis][0], nodes[axis][nodes[axis].len() - 1]);
        let mut previous = f64::NEG_INFINITY;
        for step in 0..=400 {
            let mut at = middle;
            at[axis] = first + (last - first) * step as f64 / 400.0;
            let value = table.lookup(Quantity::Id, &Bias { vgs: at[0], vds: at[1], vbs: at[2], dvt: at[3] }).unwrap().value;
            assert!(value >= previous - 1e-12, "axis {axis} falls from {previous} to {value} at {}", at[axis]);
            previous = value;
        }
    }
}

#[test]
fn a_lookup_just_outside_each_edge_fails_naming_the_device_the_bias_and_the_axis() {
    let table = hand_table();
    let inside = [0.5, 1.25, -1.5, 0.075];
    let edges = [(0.0, 2.0), (0.0, 2.0), (-2.0, 0.0), (0.0, 0.1)];
    for axis in 0..4 {
        for (edge, outward) in [(edges[axis].0, -1e-9), (edges[axis].1, 1e-9)] {
            let mut at = inside;
            at[axis] = edge;
            let bias = |at: [f64; 4]| Bias { vgs: at[0], vds: at[1], vbs: at[2], dvt: at[3] };
            assert!(table.lookup(Quantity::Id, &bias(at)).is_ok(), "axis {axis} at its edge {edge}");
            at[axis] = edge + outward;
            let problem = table.lookup(Quantity::Id, &bias(at)).unwrap_err().0;
            let name = ["vgs", "vds", "vbs", "dvt"][axis];
            assert!(problem.contains("nfet_01v8") && problem.contains(&format!("{name} =")) && problem.contains(&format!("{name} axis")) && problem.contains(if outward < 0.0 { "below" } else { "above" }) && problem.contains("vbs "), "{problem}");
        }
    }
}

#[test]
fn a_reversed_drain_is_read_with_drain_and_source_exchanged() {
    let table = hand_table();
    let bias = Bias { vgs: 0.5, vds: -0.5, vbs: -1.5, dvt: 0.075 };
    let swapped = Bias { vgs: 1.0, vds: 0.5, vbs: -1.0, dvt: 0.075 };
    let read = table.terminals(&bias).unwrap();
    assert!(read.exchanged);
    assert!(close(read.id.value, -table.lookup(Quantity::Id, &swapped).unwrap().value, 1e-12));
    assert!(close(read.qd.value, table.lookup(Quantity::Qs, &swapped).unwrap().value, 1e-12));
    assert!(close(read.qs.value, table.lookup(Quantity::Qd, &swapped).unwrap().value, 1e-12));

    // each gradient entry against a central difference of the exchanged reading
    let step = 1e-6;
    for axis in 0..3 {
        let moved = |delta: f64| {
            let mut at = [bias.vgs, bias.vds, bias.vbs];
            at[axis] += delta;
            table.terminals(&Bias { vgs: at[0], vds: at[1], vbs: at[2], dvt: bias.dvt }).unwrap().id.value
        };
        let difference = (moved(step) - moved(-step)) / (2.0 * step);
        assert!(close(read.id.gradient[axis], difference, 1e-5), "axis {axis}: {} against {difference}", read.id.gradient[axis]);
    }

    // a forward drain is read as it stands
    let forward = table.terminals(&swapped).unwrap();
    assert!(!forward.exchanged);
}

// TABLE FILES
// OVERLAP AND JUNCTION PARTS
fn linear_curve(capacitance: f64, slope: f64) -> Curve {
    let volts: Vec<f64> = (-5000..=5000).map(|step| step as f64 * 0.001).collect();
    let values: Vec<f64> = volts.iter().map(|volt| capacitance + slope * volt).collect();
    Curve::integrate(&volts, &values, "test").unwrap()
}

fn parted_table(name: &str) -> Table {
    let nodes = [vec![-2.0, 0.0, 2.0], vec![-2.0, 0.0, 2.0], vec![-2.0, 0.0, 2.0], vec![0.0, 0.1]];
    let mut table = table_of(nodes, |_| 0.0);
    table.flavour = flavour(name).unwrap();
    // overlap 0.16 fF rising 0.01 fF/V, cgbo 0.001 fF, junctions 0.3 and 0.4 fF falling 0.02 fF/V
    table.parts = Parts { gate_drain: linear_curve(0.16e-15, 0.01e-15), gate_source: linear_curve(0.16e-15, 0.01e-15), cgbo: 0.001e-15, body_drain: linear_curve(0.3e-15, -0.02e-15), body_source: linear_curve(0.4e-15, -0.02e-15) };
    table
}

#[test]
fn the_parts_are_added_at_the_inner_gate_as_worked_by_hand() {
    // nfet at vgs 1.2, vds 0.8, vbs -0.4, dvt 0.05: inner gate 1.15 V, vgd 0.35 V, vgb 1.55 V, vbd -1.2 V
    let table = parted_table("nfet_01v8");
    let bias = Bias { vgs: 1.2, vds: 0.8, vbs: -0.4, dvt: 0.05 };
    let q = |c: f64, k: f64, v: f64| c * v + 0.5 * k * v * v;
    let (gd, gs, gb) = (q(0.16e-15, 0.01e-15, 0.35), q(0.16e-15, 0.01e-15, 1.15), 0.001e-15 * 1.55);
    let (bd, bs) = (q(0.3e-15, -0.02e-15, -1.2), q(0.4e-15, -0.02e-15, -0.4));
    let read = |quantity| table.lookup(quantity, &bias).unwrap();
    for (quantity, expected) in [(Quantity::Qg, gd + gs + gb), (Quantity::Qd, -gd - bd), (Quantity::Qs, -gs - bs), (Quantity::Qb, -gb + bd + bs)] {
        let value = read(quantity).value;
        assert!((value - expected).abs() < 1e-9 * expected.abs(), "{}: {value:e} against {expected:e}", quantity.name());
    }

    // Cgd = 0.16 + 0.01 * 0.35 fF, so dQg/dvds = -0.1635 fF and dQd/dvds = 0.1635 fF + Cbd(-1.2 V)
    let c_gd = 0.16e-15 + 0.01e-15 * 0.35;
    let c_bd = 0.3e-15 - 0.02e-15 * -1.2;
    assert!((read(Quantity::Qg).gradient[1] - -c_gd).abs() < 1e-27);
    assert!((read(Quantity::Qd).gradient[1] - (c_gd + c_bd)).abs() < 1e-27);
    // a shift lowers an nfet's inner gate: dQg/ddvt = -(Cgd + Cgs + cgbo)
    let c_gs = 0.16e-15 + 0.01e-15 * 1.15;
    assert!((read(Quantity::Qg).gradient[3] - -(c_gd + c_gs + 0.001e-15)).abs() < 1e-27);
    assert_eq!(read(Quantity::Id).value, 0.0);
}

#[test]
fn a_pfet_shift_raises_the_inner_gate() {
    let table = parted_table("pfet_01v8_hvt");
    let bias = Bias { vgs: -1.2, vds: -0.8, vbs: 0.4, dvt: 0.05 };
    let c_gd = 0.16e-15 + 0.01e-15 * (-1.15 + 0.8);
    let c_gs = 0.16e-15 + 0.01e-15 * -1.15;
    let sample = table.lookup(Quantity::Qg, &bias).unwrap();
    assert!((sample.gradient[3] - (c_gd + c_gs + 0.001e-15)).abs() < 1e-27, "{}", sample.gradient[3]);
}

#[test]
fn a_written_table_reads_back_exactly() {
    let table = parted_table("nfet_01v8");
    let path = scratch("parted.kdt");
    table.write(&path).unwrap();
    assert_eq!(Table::load(&path).unwrap().parts, table.parts);
    let table = hand_table();
    let path = scratch("hand.kdt");
    table.write(&path).unwrap();
    let read = Table::load(&path).unwrap();
    assert_eq!(read.values, table.values);
    assert_eq!(read.axes, table.axes);
    assert_eq!(read.temp, 85.0);
}

#[test]
fn a_garbled_or_truncated_table_file_fails_with_its_name() {
    let bytes = hand_table().to_bytes();

    let mut garbled = bytes.clone();
    let last = garbled.len() - 3;
    garbled[last] ^= 0x40;
    let problem = Table::from_bytes(&garbled, "garbled.kdt").unwrap_err().0;
    assert!(problem.contains("garbled.kdt") && problem.contains("sha256"), "{problem}");

    let problem = Table::from_bytes(&bytes[..bytes.len() - 8], "short.kdt").unwrap_err().0;
    assert!(problem.contains("short.kdt") && problem.contains("cut short"), "{problem}");

    let header_end = bytes.windows(5).position(|window| window == b"\nend\n").unwrap();
    let problem = Table::from_bytes(&bytes[..header_end], "headless.kdt").unwrap_err().0;
    assert!(problem.contains("headless.kdt") && problem.contains("end"), "{problem}");

    let text = String::from_utf8_lossy(&bytes[..header_end]).replace("temp 85", "temp hot");
    let mut bad = text.into_bytes();
    bad.extend_from_slice(&bytes[header_end..]);
    let problem = Table::from_bytes(&bad, "hot.kdt").unwrap_err().0;
    assert!(problem.contains("hot.kdt:") && problem.contains("'hot'"), "{problem}");

    let text = String::from_utf8_lossy(&bytes[..header_end]).replace("curve body_drain 0.0 1.0 0", "curve body_drain 0.0 1.0 3");
    let mut bad = text.into_bytes();
    bad.extend_from_slice(&bytes[header_end..]);
    let problem = Table::from_bytes(&bad, "curve.kdt").unwrap_err().0;
    assert!(problem.contains("curve.kdt") && problem.contains("cut short"), "{problem}");

    let missing = Table::load(&scratch("none.kdt")).unwrap_err().0;
    assert!(missing.contains("none.kdt"), "{missing}");
}

#[test]
fn the_pfet_axes_are_the_nfet_axes_mirrored() {
    let nfet = axes(&flavour("nfet_01v8").unwrap());
    let pfet = axes(&flavour("pfet_01v8_hvt").unwrap());
    assert_eq!(nfet[0].len(), 193);
    assert_eq!((nfet[0][0], nfet[0][192]), (-2.4, 2.4));
    assert_eq!(nfet[1].len(), 100);
    assert_eq!(&nfet[1][..6], &[0.0, 0.00625, 0.0125, 0.01875, 0.025, 0.05]);
    assert_eq!(nfet[1][99], 2.4);
    assert_eq!(nfet[2], vec![-2.4, -2.0, -1.8, -1.5, -1.3, -1.0, -0.6, -0.3, -0.15, 0.0, 0.15, 0.3]);
    assert_eq!(pfet[0], nfet[0]);
    assert_eq!((pfet[1][0], pfet[1][95], pfet[1][99]), (-2.4, -0.025, 0.0));
    assert_eq!(pfet[2], vec![-0.3, -0.15, 0.0, 0.15, 0.3, 0.6, 1.0, 1.3, 1.5, 1.8, 2.0, 2.4]);
    assert_eq!(nfet[3], vec![0.0, 0.03, 0.06, 0.1, 0.15]);
    assert!(nfet[0].windows(2).all(|pair| ((pair[1] - pair[0]) - 0.025).abs() < 1e-9));
    assert!(nfet[1][4..].windows(2).all(|pair| ((pair[1] - pair[0]) - 0.025).abs() < 1e-9));
}

#[test]
fn every_flavour_has_the_geometry_of_each_cell_device_that_uses_it() {
    let mut seen = 0;
    for entry in std::fs::read_dir(root().join("cells")).unwrap() {
        let text = std::fs::read_to_string(entry.unwrap().path()).unwrap();
        for line in text.lines().filter(|line| line.starts_with('x')) {
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(flavour) = FLAVOURS.iter().find(|flavour| words[5] == flavour.wrapper()) else { continue };
            let geometry: Vec<&str> = words[6..].iter().copied().filter(|word| !word.starts_with("dvt=")).collect();
            assert_eq!(geometry.join(" "), flavour.geometry(), "{line}");
            seen += 1;
        }
    }
    assert!(seen >= 2);
}

// SWEEP
#[test]
fn a_sweep_whose_ngspice_run_fails_stops_with_its_deck_and_log_kept() {
    let fake_root = scratch("broken_root");
    std::fs::create_dir_all(fake_root.join("templates")).unwrap();
    std::fs::write(fake_root.join("templates/devices.sp"), "* no wrappers here\n").unwrap();
    let folder = scratch("broken_sweep");
    let flavour = flavour("nfet_01v8").unwrap();
    let problem = match sweep::sweep(&fake_root, &flavour, 85.0, &folder, "test") {
        Ok(_) => panic!("a sweep without its wrapper passed"),
        Err(problem) => problem.0,
    };
    assert!(problem.contains("nfet_01v8") && problem.contains("deck.sp") && problem.contains("deck.log"), "{problem}");
    assert!(folder.join("deck.sp").is_file() && folder.join("deck.log").is_file());
}

#[test]
fn the_sweep_deck_steps_every_shift_and_body_bias_through_the_wrapper() {
    let flavour = flavour("pfet_01v8_hvt").unwrap();
    let deck = sweep::deck(root(), &flavour, 85.0).unwrap();
    assert!(deck.contains("x1 d g 0 b kdd_pfet_01v8_hvt w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 dvt={dvt}"), "{deck}");
    assert_eq!(deck.matches("alterparam dvt=").count(), 5);
    assert_eq!(deck.matches("\ndc vg -2.4 2.4 0.025 vd -2.4 0 0.025\n").count(), 60);
    assert_eq!(deck.matches("\ndc vg -2.4 2.4 0.025 vd -0.01875 -0.00625 0.00625\n").count(), 60);
    assert!(deck.contains("alter vb dc=2.4\n") && deck.contains("alter vb dc=-0.3\n"));
    assert!(deck.contains("dc vb -0.4 4.8 0.001") && deck.contains("dc vg -5 5 0.001"));
}

// SHIFT IDENTITY
fn shifted_table(pfet_rule: bool) -> Table {
    let vgs: Vec<f64> = (0..41).map(|index| -0.5 + 0.025 * index as f64).collect();
    let curve = |gate: f64| (gate + 1.0).powi(3);
    let mut table = table_of([vgs.clone(), vec![0.0, 1.0], vec![-1.0, 0.0], vec![0.0, 0.1]], |_| 0.0);
    for quantity in Quantity::ALL {
        for body in 0..2 {
            for drain in 0..2 {
                for gate in 0..vgs.len() {
                    for shift in 0..2 {
                        let inner = vgs[gate] + if pfet_rule { 0.1 } else { -0.1 } * shift as f64;
                        let index = table.index(quantity, [gate, drain, body, shift]);
                        table.values[index] = (1.0 + body as f64 + drain as f64) * curve(inner);
                    }
                }
            }
        }
    }
    table
}

#[test]
fn the_shift_identity_holds_on_a_table_built_by_the_nfet_rule() {
    let held = shift_identity(&shifted_table(false)).unwrap();
    assert!(held.worst < 1e-12, "{}", held.worst);
}

#[test]
fn the_shift_identity_catches_a_wrapper_of_the_wrong_sense() {
    let held = shift_identity(&shifted_table(true)).unwrap();
    assert!(held.worst > 0.05, "{}", held.worst);
}

#[test]
fn the_shift_identity_fails_just_past_its_limit() {
    let mut table = shifted_table(false);
    let scale = table.values[table.index(Quantity::Id, [40, 1, 1, 0])].abs();
    let index = table.index(Quantity::Id, [20, 0, 0, 1]);
    table.values[index] += 1.02 * check::SHIFT_IDENTITY_LIMIT * scale;
    let held = shift_identity(&table).unwrap();
    assert!(held.worst > check::SHIFT_IDENTITY_LIMIT && held.worst < 1.05 * check::SHIFT_IDENTITY_LIMIT, "{}", held.worst);
    assert!(held.at.contains("id at vgs 0"), "{}", held.at);

    let mut table = shifted_table(false);
    table.values[index] += 0.98 * check::SHIFT_IDENTITY_LIMIT * scale;
    assert!(shift_identity(&table).unwrap().worst <= check::SHIFT_IDENTITY_LIMIT);
}

// CHARGE CHECK
fn instance_values(pairs: &[(&'static str, f64)]) -> BTreeMap<&'static str, f64> {
    pairs.iter().copied().collect()
}

#[test]
fn the_terminal_matrix_adds_overlap_and_junction_as_worked_by_hand() {
    let read = instance_values(&[("cgdo", 1.0), ("cgso", 2.0), ("cgbo", 0.5), ("capbd", 3.0), ("capbs", 4.0)]);
    let intrinsic = [10.0, -1.0, -2.0, -3.0, 5.0, -1.5, -4.0, -0.5, -2.5, -3.0, -3.5, 8.0, 7.0];
    let (entries, own) = terminal_matrix(&intrinsic, &read).unwrap();
    // gg = 10 + 1 + 2 + 0.5, gd = -1 - 1, gb = -2 - 0.5, dg = -3 - 1, dd = 5 + 1 + 3, db = -1.5 - 3
    assert_eq!(&entries[..6], &[13.5, -2.0, -2.5, -4.0, 9.0, -4.5]);
    // sg = -4 - 2, sd = -0.5, sb = -2.5 - 4, bg = -3 - 0.5, bd = -3.5 - 3, bb = 8 + 0.5 + 3 + 4
    assert_eq!(&entries[6..], &[-6.0, -0.5, -6.5, -3.5, -6.5, 15.5]);
    // ss = 7 + 2 + 4
    assert_eq!(own, [13.5, 9.0, 13.0, 15.5]);
    assert!(terminal_matrix(&intrinsic, &instance_values(&[("cgdo", 1.0)])).unwrap_err().0.contains("cgso"));
}

#[test]
fn central_differences_of_linear_charges_give_their_slopes() {
    // qx = slope[x][t] * v_t about a point, with the source column the negative sum of the others
    let slopes = [[4.0, -1.0, -0.5], [-2.0, 3.0, -0.25], [-1.5, -1.75, -0.5], [-0.5, -0.25, 1.25]];
    let step = 0.002;
    let mut moved = [[[0.0; 4]; 2]; 3];
    for terminal in 0..3 {
        for side in 0..2 {
            let delta = if side == 0 { -step } else { step };
            for charge in 0..4 {
                moved[terminal][side][charge] = 7.0 + slopes[charge][terminal] * delta;
            }
        }
    }
    let values = differenced(&moved, step);
    for charge in 0..4 {
        for terminal in 0..3 {
            assert!((values[charge * 3 + terminal] - slopes[charge][terminal]).abs() < 1e-9);
        }
    }
    assert!((values[12] - 3.75).abs() < 1e-9, "css {}", values[12]);
}

fn linear_charge_table() -> Table {
    // Qg = 2 vgs - 0.5 vds - 0.25 vbs, and so on, in femtocoulombs per volt
    let nodes = [vec![-1.0, 0.0, 1.0, 2.0], vec![0.0, 1.0, 2.0], vec![-2.0, -1.0, 0.0], vec![0.0, 0.1]];
    let mut table = table_of(nodes.clone(), |_| 0.0);
    let slopes = [[0.0, 0.0, 0.0], [2.0, -0.5, -0.25], [-0.8, 1.5, -0.3], [-1.0, -0.7, -0.2], [-0.2, -0.3, 0.75]];
    for (offset, quantity) in Quantity::ALL.iter().enumerate() {
        for l in 0..2 {
            for k in 0..3 {
                for j in 0..3 {
                    for i in 0..4 {
                        let index = table.index(*quantity, [i, j, k, l]);
                        table.values[index] = 1e-15 * (slopes[offset][0] * nodes[0][i] + slopes[offset][1] * nodes[1][j] + slopes[offset][2] * nodes[2][k]);
                    }
                }
            }
        }
    }
    table
}

#[test]
fn the_charge_comparison_reads_each_derivative_and_scales_by_the_own_capacitance() {
    let table = linear_charge_table();
    let bias = Bias { vgs: 0.3, vds: 0.7, vbs: -0.4, dvt: 0.05 };
    // the table's own derivatives, then one entry (cdd) off by 0.03 fF against Cdd = 1.5 fF
    let mut entries = [2.0, -0.5, -0.25, -0.8, 1.5, -0.3, -1.0, -0.7, -0.2, -0.2, -0.3, 0.75].map(|value| value * 1e-15);
    entries[4] += 0.03e-15;
    let own = [2.0e-15, 1.5e-15, 1.9e-15, 0.75e-15];
    let compared = compare(&table, &[bias], &[(entries, own)]).unwrap();
    assert_eq!(compared.len(), ENTRIES.len());
    let worst_one = worst(&compared).unwrap();
    assert_eq!(worst_one.name, "cdd");
    assert!((worst_one.error - 0.03 / 1.5).abs() < 1e-9, "{}", worst_one.error);
    assert!(compared.iter().filter(|one| one.name != "cdd").all(|one| one.error < 1e-9));
}

#[test]
fn the_worst_comparison_is_picked_from_unequal_errors_in_both_orders() {
    let one = |name: &str, error: f64| Compared { bias: Bias { vgs: 0.0, vds: 0.0, vbs: 0.0, dvt: 0.0 }, name: name.into(), table: 0.0, reference: 0.0, error };
    assert_eq!(worst(&[one("cgg", 0.01), one("cdd", 0.03)]).unwrap().name, "cdd");
    assert_eq!(worst(&[one("cdd", 0.03), one("cgg", 0.01)]).unwrap().name, "cdd");
    assert!(worst(&[]).is_err());
    assert!(worst(&[one("cgg", f64::NAN)]).is_err());
}

#[test]
fn the_charge_points_read_and_a_garbled_or_missing_file_fails() {
    let rows = read_rows(&root().join(check::CHARGE_POINTS), &["vgs", "vds", "vbs", "dvt"]).unwrap();
    assert_eq!(rows.len(), 20);
    let garbled = scratch("garbled_points.csv");
    std::fs::write(&garbled, "vgs,vds,vbs,dvt\n0.1,0.2,x,0\n").unwrap();
    let problem = read_rows(&garbled, &["vgs", "vds", "vbs", "dvt"]).unwrap_err().0;
    assert!(problem.contains("garbled_points.csv:2") && problem.contains("vbs 'x'"), "{problem}");
    let short = scratch("short_points.csv");
    std::fs::write(&short, "vgs,vds,vbs,dvt\n0.1,0.2,0.3\n").unwrap();
    assert!(read_rows(&short, &["vgs", "vds", "vbs", "dvt"]).unwrap_err().0.contains("3 fields"));
    assert!(read_rows(&scratch("absent.csv"), &["vgs"]).unwrap_err().0.contains("absent.csv"));
}

// PLAYBACK
#[test]
fn the_committed_playback_points_are_the_drawn_ones() {
    for (mode, vdd) in [("nominal", 1.8), ("safe", 1.3)] {
        let committed = load_points(&playback::points_path(root(), mode)).unwrap();
        let drawn = draw_points(vdd, playback::SEED).unwrap();
        assert_eq!(committed, drawn, "{mode}");
        assert_eq!(committed.len(), playback::POINT_COUNT);
        assert_eq!(committed[0].0, "stack_a_high");
        assert_eq!(committed[1].1, [-playback::stack_node(vdd).unwrap(), committed[1].1[1], -playback::stack_node(vdd).unwrap()]);
        let nodes = axes(&FLAVOURS[0]);
        for (label, [vgs, vds, vbs]) in committed.iter().skip(3) {
            for (axis, value) in [vgs, vds, vbs].into_iter().enumerate() {
                assert!(nodes[axis].iter().all(|node| (value - node).abs() >= 0.0005), "{label} axis {axis}");
            }
            // gate and both channel ends between the rails, the body on its own, the drain the higher end
            let source = -vbs;
            assert!((0.0..=vdd).contains(&source) && (0.0..=vdd).contains(&(source + vds)) && (0.0..=vdd + 1e-9).contains(&(source + vgs)), "{label}");
            assert!(*vds >= 0.0, "{label}");
        }
    }
}

#[test]
fn a_garbled_or_missing_playback_file_fails() {
    let garbled = scratch("garbled_playback.csv");
    std::fs::write(&garbled, "label,vgs,vds,vbs\ndrawn_3,0.1,zero,0\n").unwrap();
    assert!(load_points(&garbled).unwrap_err().0.contains("garbled_playback.csv:2"));
    assert!(load_points(&scratch("absent_playback.csv")).is_err());
    assert!(playback::stack_node(1.5).is_err());
}

#[test]
fn a_table3d_file_lists_its_sizes_axes_and_rows_in_the_code_model_order() {
    let table = hand_table();
    let text = table3d_text(&table, 1);
    let lines: Vec<&str> = text.lines().filter(|line| !line.starts_with('*')).collect();
    assert_eq!(&lines[..3], &["3", "3", "3"]);
    assert_eq!(lines[3], "0e0 1e0 2e0");
    assert_eq!(lines[5], "-2e0 -1e0 0e0");
    // one row per vds for each vbs, vgs along the row: the second row of the first vbs block is v = 3
    let row: Vec<f64> = lines[7].split_whitespace().map(|word| word.parse().unwrap()).collect();
    assert_eq!(row, vec![U[0] * V[1] * W[0] * Z[1], U[1] * V[1] * W[0] * Z[1], U[2] * V[1] * W[0] * Z[1]]);
    assert_eq!(lines.len(), 6 + 9);
}

// SHIFT DIRECTION
fn on_current_table(fresh: f64, shifted: f64) -> Table {
    let nodes = [vec![1.775, 1.8], vec![1.775, 1.8], vec![-0.15, 0.0], vec![0.0, 0.06]];
    table_of(nodes, |[i, j, k, l]| if (i, j, k) == (1, 1, 1) { if l == 0 { fresh } else { shifted } } else { 1e-6 })
}

#[test]
fn the_shift_direction_holds_a_drop_between_its_limits() {
    let drop = shift_direction(&on_current_table(272.3e-6, 255.5e-6)).unwrap();
    assert!((drop - (272.3 - 255.5) / 272.3).abs() < 1e-12);

    // just past each limit, and a shift that raises the current
    let (low, high) = check::DIRECTION_LIMITS;
    assert!(shift_direction(&on_current_table(100e-6, 100e-6 * (1.0 - 0.99 * low))).is_err());
    assert!(shift_direction(&on_current_table(100e-6, 100e-6 * (1.0 - 1.01 * low))).is_ok());
    assert!(shift_direction(&on_current_table(100e-6, 100e-6 * (1.0 - 1.01 * high))).is_err());
    assert!(shift_direction(&on_current_table(100e-6, 100e-6 * (1.0 - 0.99 * high))).is_ok());
    let problem = shift_direction(&on_current_table(255.5e-6, 272.3e-6)).unwrap_err().0;
    assert!(problem.contains("wrong sense") && problem.contains("nfet_01v8"), "{problem}");

    // a table without the on-bias node
    let table = table_of([vec![0.0, 1.0], vec![0.0, 1.0], vec![-1.0, 0.0], vec![0.0, 0.06]], |_| 1.0);
    assert!(shift_direction(&table).unwrap_err().0.contains("not a node of the vgs axis"));
}

// SMALL-SIGNAL MATRIX
#[test]
fn the_small_signal_matrix_takes_the_source_row_from_conservation() {
    // measured[driven][into]: gate, drain and body driven in turn
    let measured = [[8.5, -3.6, -1.2], [-0.1, 5.0, -2.5], [-0.4, -2.0, 6.0]];
    let (entries, own) = small_signal_matrix(&measured);
    // gate row: gg, gd, gb
    assert_eq!(&entries[..3], &[8.5, -0.1, -0.4]);
    // drain row: dg, dd, db
    assert_eq!(&entries[3..6], &[-3.6, 5.0, -2.0]);
    // source row: minus the sum into gate, drain and body for each driven terminal
    assert!((entries[6] - -(8.5 - 3.6 - 1.2)).abs() < 1e-12);
    assert!((entries[7] - -(-0.1 + 5.0 - 2.5)).abs() < 1e-12);
    assert!((entries[8] - -(-0.4 - 2.0 + 6.0)).abs() < 1e-12);
    // body row: bg, bd, bb
    assert_eq!(&entries[9..], &[-1.2, -2.5, 6.0]);
    // css = -(csg + csd + csb) = 3.7 + 2.4 + 3.6
    assert!((own[2] - 9.7).abs() < 1e-12, "{}", own[2]);
    assert_eq!((own[0], own[1], own[3]), (8.5, 5.0, 6.0));
}

// MODEL FILES
#[test]
fn every_file_that_a_library_section_loads_is_followed_and_hashed() {
    let folder = scratch("kit");
    std::fs::create_dir_all(folder.join("models/deep")).unwrap();
    std::fs::write(folder.join("kit.lib.spice"), ".lib ff\n.include \"models/fast.spice\"\n.endl\n.lib tt\n.param corner=1\n.include \"models/typical.spice\"\n.lib \"models/shared.spice\" core\n.endl\n").unwrap();
    std::fs::write(folder.join("models/typical.spice"), ".include deep/card.spice\n").unwrap();
    std::fs::write(folder.join("models/deep/card.spice"), ".model n nmos level=54\n").unwrap();
    std::fs::write(folder.join("models/shared.spice"), ".lib core\n.param k=1\n.endl\n.lib other\n.include missing.spice\n.endl\n").unwrap();
    std::fs::write(folder.join("models/fast.spice"), "* not read for tt\n").unwrap();
    let files = sweep::loaded_files(&folder.join("kit.lib.spice"), "tt").unwrap();
    let names: Vec<String> = files.iter().map(|file| file.strip_prefix(&folder).unwrap().display().to_string()).collect();
    assert_eq!(names, vec!["kit.lib.spice", "models/typical.spice", "models/deep/card.spice", "models/shared.spice"]);

    let before = sweep::models_digest(&files).unwrap();
    std::fs::write(folder.join("models/deep/card.spice"), ".model n nmos level=54 vth0=0.5\n").unwrap();
    assert_ne!(sweep::models_digest(&files).unwrap(), before);

    assert!(sweep::loaded_files(&folder.join("kit.lib.spice"), "ss").unwrap_err().0.contains("no section ss"));
    std::fs::write(folder.join("models/typical.spice"), ".include gone.spice\n").unwrap();
    assert!(sweep::loaded_files(&folder.join("kit.lib.spice"), "tt").unwrap_err().0.contains("gone.spice"));
}
