use std::collections::BTreeMap;
use std::path::Path;

use crate::cells::{Arc, Cell};
use crate::liberty::kit::KitHeader;
use crate::spice;

use super::Point;

// Settling bound: a deliberately weak pull-up estimate, 3.3 times the slowest kdd_hvt pull-up measured
// (aged inv_1 rise at 1.80 V). A transient ends as soon as its output is within SETTLED_STOP of its
// rail, so this bound costs nothing where the output settles early, and an output still further than
// 1% from its rail at the bound fails the point.
const R_WEAK_OHM: f64 = 25e3;
const SELF_LOAD_F: f64 = 3e-15;
const SETTLE_TAU: f64 = 10.0;
pub const SETTLED_STOP: f64 = 1e-3; // of the supply
pub const START_S: f64 = 10e-12;

/// The largest step h grows as the square root of the output's time scale tau (h^2 = tau x
/// STEP_AREA_S), because the error of a crossing time grows as h^2 / tau and the delay resolution
/// is absolute. A step tied to the input ramp moved a light-load delay by 0.2 ps, and one of tau / 60
/// moved a 1.2 ns transition by 7.7 ps at 150 fF; the time-step probe holds this rule.
const STEP_AREA_S: f64 = 1e-14;
const MOST_STEP_PER_TAU: f64 = 1.0 / 60.0;

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

/// The two transients of one point, one for each input edge. Each starts from the operating point
/// before its edge, ramps the switching input at START_S, and runs until the output is within
/// SETTLED_STOP of its rail or to its bound.
pub struct Window {
    pub ramp_rise: f64,
    pub ramp_fall: f64,
    pub bound_rise: f64, // the latest end of the transient whose input rises
    pub bound_fall: f64,
    pub step: f64,
}

/// `divisor` divides the largest step: 1 in characterisation, 2 in the time-step probe.
pub fn window(cell: &Cell, vdd: f64, kit: &KitHeader, point: &Point, divisor: f64) -> Window {
    let slew = point.slew as f64 * 1e-15;
    let load = point.load as f64 * 1e-18;
    let (ramp_rise, ramp_fall) = (kit.ramp(slew, true), kit.ramp(slew, false));
    let tau = R_WEAK_OHM * (1.8 / vdd).powi(3) / cell.drive * (load + SELF_LOAD_F * cell.drive);
    let bound = |ramp: f64| START_S + ramp + SETTLE_TAU * tau + 20e-12;
    let step = (tau * STEP_AREA_S).sqrt().min(tau * MOST_STEP_PER_TAU) / divisor;
    Window { ramp_rise, ramp_fall, bound_rise: bound(ramp_rise), bound_fall: bound(ramp_fall), step }
}

/// The delays at which the output crosses its threshold just as the input ramp starts and just as it
/// ends, counted from the input's own threshold crossing. A delay table bends sharply along the
/// lines where a delay equals one of these, and a bilinear reading cuts across the bend.
pub fn ramp_ends(kit: &KitHeader, slew: f64, input_rising: bool) -> (f64, f64) {
    let ramp = kit.ramp(slew, input_rising);
    let crossing = if input_rising { kit.input_threshold_pct_rise } else { 100.0 - kit.input_threshold_pct_fall } / 100.0;
    (-ramp * crossing, ramp * (1.0 - crossing))
}

/// Each edge's number, which names its measures (e1, e2), and whether its input rises.
pub const EDGES: [(usize, bool); 2] = [(1, true), (2, false)];

impl Window {
    /// Each edge's number, whether its input rises, its ramp and its bound.
    pub fn edges(&self) -> [(usize, bool, f64, f64); 2] {
        EDGES.map(|(edge, rising)| if rising { (edge, rising, self.ramp_rise, self.bound_rise) } else { (edge, rising, self.ramp_fall, self.bound_fall) })
    }
}

fn source(pin: &str) -> String {
    format!("vin_{}", pin.to_ascii_lowercase())
}

/// The testbench circuit of one cell: its netlist under test, the supply, one PWL source per input
/// and the load. Every value that changes from point to point is set later with `alter`.
pub fn circuit(title: &str, cell: &Cell, header: &str, netlist: &Path) -> String {
    let mut text = format!("* {title}\n{header}.options {}\n.include \"{}\"\n", spice::OPTIONS, netlist.display());
    let nodes: Vec<String> = cell.inputs.iter().map(|pin| pin.to_ascii_lowercase()).chain(["0", "0", "vpwr", "vpwr"].map(String::from)).chain([cell.output.to_ascii_lowercase()]).collect();
    text += &format!("xdut {} {}\n", nodes.join(" "), cell.name);
    text += "vsup vpwr 0 {vdd}\n";
    for pin in &cell.inputs {
        text += &format!("{} {} 0 pwl(0 0 1e-9 0)\n", source(pin), pin.to_ascii_lowercase());
    }
    text += &format!("cload {} 0 1e-15\n.end\n", cell.output.to_ascii_lowercase());
    text
}

/// Sets the gate source of every device of the cell under test to its shift, written as the
/// netlists write it.
pub fn shift_commands(shifts: &BTreeMap<String, f64>) -> Vec<String> {
    shifts.iter().map(|(instance, shift)| format!("alter v.xdut.{}.vshift dc = {shift:.6e}", instance.to_ascii_lowercase())).collect()
}

/// Every input source as a three-corner PWL: the switching input ramps from `from` at START_S, and the
/// others hold their side levels.
fn levels(cell: &Cell, vdd: f64, ramp: f64, switching: Option<(usize, bool)>, side: &[(usize, bool)]) -> Vec<String> {
    let times = [0.0, START_S, START_S + ramp];
    let mut commands = Vec::new();
    for (pin, name) in cell.inputs.iter().enumerate() {
        let values: [f64; 3] = match switching {
            Some((input, rising)) if input == pin => {
                let (from, to) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
                [from, from, to]
            }
            _ => {
                let high = side.iter().any(|(side_pin, high)| *side_pin == pin && *high);
                [if high { vdd } else { 0.0 }; 3]
            }
        };
        let pairs: Vec<String> = times.iter().zip(values).map(|(time, value)| format!("{} {}", number(*time), number(value))).collect();
        commands.push(format!("alter @{}[pwl] = [ {} ]", source(name), pairs.join(" ")));
    }
    commands
}

/// The operating point in one input state, printed as lk{index} in watts.
pub fn leakage_commands(cell: &Cell, vdd: f64, state: &[bool], index: usize) -> Vec<String> {
    let side: Vec<(usize, bool)> = state.iter().copied().enumerate().collect();
    let mut commands = levels(cell, vdd, 1e-11, None, &side);
    commands.push("op".into());
    commands.push(format!("let lk{index} = -i(vsup)*{}", number(vdd)));
    commands.push(format!("print lk{index}"));
    commands.push("destroy all".into());
    commands
}

/// One point of one arc: a transient for each input edge, with delay (d), transition (t), input
/// charge (q), supply charge (p), end time (e) and final output (s), named e1 (input rising) and e2.
pub fn point_commands(cell: &Cell, vdd: f64, kit: &KitHeader, arc: &Arc, point: &Point, divisor: f64) -> Vec<String> {
    let span = window(cell, vdd, kit, point, divisor);
    let mut commands = vec![format!("alter cload = {}", number(point.load as f64 * 1e-18))];
    let input = cell.inputs[arc.input].to_ascii_lowercase();
    let output = cell.output.to_ascii_lowercase();
    let td = number(START_S * 0.999);
    for (edge, input_rising, ramp, bound) in span.edges() {
        let output_rising = input_rising != arc.negative;
        commands.extend(levels(cell, vdd, ramp, Some((arc.input, input_rising)), &arc.side));
        // armed only once the ramp is over, so an output that never left its rail can't stop the run at once
        let armed = format!("stop when time > {}", number(START_S + ramp));
        if output_rising {
            commands.push(format!("{armed} when v({output}) > {}", number((1.0 - SETTLED_STOP) * vdd)));
        } else {
            commands.push(format!("{armed} when v({output}) < {}", number(SETTLED_STOP * vdd)));
        }
        commands.push(format!("tran {step} {stop} 0 {step}", step = number(span.step), stop = number(bound)));

        let in_pct = if input_rising { kit.input_threshold_pct_rise } else { kit.input_threshold_pct_fall };
        let out_pct = if output_rising { kit.output_threshold_pct_rise } else { kit.output_threshold_pct_fall };
        let (lower, upper) = if output_rising { (kit.slew_lower_threshold_pct_rise, kit.slew_upper_threshold_pct_rise) } else { (kit.slew_lower_threshold_pct_fall, kit.slew_upper_threshold_pct_fall) };
        let (in_word, out_word) = (if input_rising { "rise" } else { "fall" }, if output_rising { "rise" } else { "fall" });
        let (first, second) = if output_rising { (lower, upper) } else { (upper, lower) };
        let name = format!("e{edge}");
        commands.push(format!("meas tran {name}d trig v({input}) val={} td={td} {in_word}=1 targ v({output}) val={} td={td} {out_word}=1", number(in_pct / 100.0 * vdd), number(out_pct / 100.0 * vdd)));
        commands.push(format!("meas tran {name}t trig v({output}) val={} td={td} {out_word}=1 targ v({output}) val={} td={td} {out_word}=1", number(first / 100.0 * vdd), number(second / 100.0 * vdd)));
        commands.push(format!("meas tran {name}q integ i({}) from={}", source(&input), number(START_S)));
        commands.push(format!("meas tran {name}p integ i(vsup) from={}", number(START_S)));
        commands.push(format!("let {name}e = time[length(time)-1]"));
        commands.push(format!("let {name}s = v({output})[length(time)-1]"));
        commands.push(format!("print {name}e {name}s"));
        commands.push("delete all".into());
        commands.push("destroy all".into());
    }
    commands
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inverter() -> Cell {
        Cell::load(Path::new(env!("CARGO_MANIFEST_DIR")), "kdd_hvt", "inv_1").unwrap()
    }

    #[test]
    fn each_edge_ramps_its_input_and_stops_once_settled() {
        let cell = inverter();
        let kit = KitHeader::nearest("tt", 1.8, 85.0).unwrap();
        let point = Point { arc: 0, slew: 100_000, load: 10_000 };
        let span = window(&cell, 1.8, &kit, &point, 1.0);
        // a 100 ps 20-80% slew is a 166.7 ps full ramp; tau is 25 kOhm x 13 fF = 325 ps, so the step is
        // sqrt(325 ps x 0.01 ps) = 1.803 ps, under 325 ps / 60
        assert!((span.ramp_rise - 166.67e-12).abs() < 0.01e-12, "{}", span.ramp_rise);
        assert!((span.step - 1.8028e-12).abs() < 0.0001e-12, "{}", span.step);
        assert!((span.bound_rise - (10e-12 + 166.67e-12 + 3250e-12 + 20e-12)).abs() < 0.01e-12);
        // at 1.30 V and 150 fF tau is 25 kOhm x 2.654 x 153 fF = 10.15 ns, and the step 10.07 ps
        let heavy = window(&cell, 1.3, &kit, &Point { arc: 0, slew: 5_000, load: 150_000 }, 1.0);
        assert!((heavy.step - 10.075e-12).abs() < 0.01e-12, "{}", heavy.step);
        let commands = point_commands(&cell, 1.8, &kit, &cell.arcs()[0], &point, 1.0);
        assert_eq!(commands[0], "alter cload = 1.000000e-14");
        assert_eq!(commands[1], format!("alter @vin_a[pwl] = [ 0.000000e0 0.000000e0 1.000000e-11 0.000000e0 {} 1.800000e0 ]", number(10e-12 + span.ramp_rise)));
        // the inverter's output falls on the first edge and rises on the second
        assert_eq!(commands[2], format!("stop when time > {} when v(y) < 1.800000e-3", number(10e-12 + span.ramp_rise)));
        assert!(commands.iter().any(|line| line.starts_with("meas tran e1d trig v(a) val=9.000000e-1 td=9.990000e-12 rise=1 targ v(y) val=9.000000e-1")));
        assert!(commands.iter().any(|line| line.starts_with("alter @vin_a[pwl] = [ 0.000000e0 1.800000e0 1.000000e-11 1.800000e0 ")));
        assert!(commands.iter().any(|line| line.starts_with("stop when time > ") && line.ends_with(" when v(y) > 1.798200e0")));
        assert!(commands.iter().any(|line| line.starts_with("meas tran e2t trig v(y) val=3.600000e-1") && line.ends_with("rise=1")));
        assert_eq!(commands.iter().filter(|line| line.starts_with("tran ")).count(), 2);
        assert_eq!(commands.last().unwrap(), "destroy all");
        // halving the step changes only the two tran lines
        let finer = point_commands(&cell, 1.8, &kit, &cell.arcs()[0], &point, 2.0);
        assert_eq!(commands.iter().filter(|line| !finer.contains(line)).count(), 2);
    }

    #[test]
    fn ramp_ends_follow_each_input_edge() {
        let mut kit = KitHeader::nearest("tt", 1.8, 85.0).unwrap();
        // a 100 ps 20-80% slew is a 166.7 ps ramp, crossing 50% halfway
        let (start, end) = ramp_ends(&kit, 100e-12, true);
        assert!((start + 83.333e-12).abs() < 0.001e-12 && (end - 83.333e-12).abs() < 0.001e-12, "{start:e} {end:e}");
        // a falling input crossing 40% of the supply has gone 60% of its ramp
        kit.input_threshold_pct_fall = 40.0;
        kit.input_threshold_pct_rise = 30.0;
        let (start, end) = ramp_ends(&kit, 100e-12, false);
        assert!((start + 100.0e-12).abs() < 0.001e-12 && (end - 66.667e-12).abs() < 0.001e-12, "{start:e} {end:e}");
        let (start, end) = ramp_ends(&kit, 100e-12, true);
        assert!((start + 50.0e-12).abs() < 0.001e-12 && (end - 116.667e-12).abs() < 0.001e-12, "{start:e} {end:e}");
    }

    #[test]
    fn shifts_and_held_levels_are_altered() {
        let cell = inverter();
        let shifts = BTreeMap::from([("xmn0".to_string(), 0.035), ("xmp0".to_string(), 0.0599)]);
        assert_eq!(shift_commands(&shifts), ["alter v.xdut.xmn0.vshift dc = 3.500000e-2", "alter v.xdut.xmp0.vshift dc = 5.990000e-2"]);
        let high = leakage_commands(&cell, 1.3, &[true], 1);
        assert!(high[0].ends_with("1.300000e0 1.000000e-11 1.300000e0 2.000000e-11 1.300000e0 ]"), "{}", high[0]);
        assert_eq!(high[2], "let lk1 = -i(vsup)*1.300000e0");
        let text = circuit("t", &cell, "* header\n", Path::new("/x/inv_1.sp"));
        assert!(text.contains("xdut a 0 0 vpwr vpwr y kdd_hvt__inv_1\n") && text.contains("vin_a a 0 pwl(") && text.ends_with(".end\n"), "{text}");
    }
}
