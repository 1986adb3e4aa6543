use std::collections::BTreeMap;
use std::path::Path;

use crate::cells::{Arc, Cell};
use crate::liberty::kit::KitHeader;
use crate::spice;

use super::Point;

// Settling window: a deliberately weak pull-up estimate, 3.3 times the slowest kdd_hvt pull-up
// measured (aged inv_1 rise at 1.80 V), so four of its time constants cover more than the 4.6 real
// ones that settling to 1% takes. The settling check fails any edge that ends further out.
const R_WEAK_OHM: f64 = 25e3;
const SELF_LOAD_F: f64 = 3e-15;
const SETTLE_TAU: f64 = 4.0;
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

/// The input edges and the transient of one point: the switching input rises at START_S and falls
/// at t1, and each edge is measured up to the next.
pub struct Window {
    pub ramp_rise: f64,
    pub ramp_fall: f64,
    pub t1: f64,
    pub stop: f64,
    pub step: f64,
}

/// `divisor` divides the largest step: 1 in characterisation, 2 in the time-step probe.
pub fn window(cell: &Cell, vdd: f64, kit: &KitHeader, point: &Point, divisor: f64) -> Window {
    let slew = point.slew as f64 * 1e-15;
    let load = point.load as f64 * 1e-18;
    let (ramp_rise, ramp_fall) = (kit.ramp(slew, true), kit.ramp(slew, false));
    let tau = R_WEAK_OHM * (1.8 / vdd).powi(3) / cell.drive * (load + SELF_LOAD_F * cell.drive);
    let t1 = START_S + ramp_rise + SETTLE_TAU * tau + 20e-12;
    let stop = t1 + ramp_fall + SETTLE_TAU * tau + 20e-12;
    let step = (tau * STEP_AREA_S).sqrt().min(tau * MOST_STEP_PER_TAU) / divisor;
    Window { ramp_rise, ramp_fall, t1, stop, step }
}

impl Window {
    /// Each edge with its span and whether the input rises.
    pub fn edges(&self) -> [(usize, f64, f64, bool); 2] {
        [(1, START_S, self.t1, true), (2, self.t1, self.stop, false)]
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

/// Every input source with the same five corners, so a held input and a switching one are altered alike.
fn levels(cell: &Cell, vdd: f64, span: Option<&Window>, switching: Option<usize>, side: &[(usize, bool)]) -> Vec<String> {
    let (t0, ramp_rise, t1, ramp_fall) = match span {
        Some(span) => (START_S, span.ramp_rise, span.t1, span.ramp_fall),
        None => (START_S, 1e-11, 1e-9, 1e-11),
    };
    let times = [0.0, t0, t0 + ramp_rise, t1, t1 + ramp_fall];
    let mut commands = Vec::new();
    for (pin, name) in cell.inputs.iter().enumerate() {
        let values: [f64; 5] = if switching == Some(pin) {
            [0.0, 0.0, vdd, vdd, 0.0]
        } else {
            let high = side.iter().any(|(side_pin, high)| *side_pin == pin && *high);
            [if high { vdd } else { 0.0 }; 5]
        };
        let pairs: Vec<String> = times.iter().zip(values).map(|(time, value)| format!("{} {}", number(*time), number(value))).collect();
        commands.push(format!("alter @{}[pwl] = [ {} ]", source(name), pairs.join(" ")));
    }
    commands
}

/// The operating point in one input state, printed as lk{index} in watts.
pub fn leakage_commands(cell: &Cell, vdd: f64, state: &[bool], index: usize) -> Vec<String> {
    let side: Vec<(usize, bool)> = state.iter().copied().enumerate().collect();
    let mut commands = levels(cell, vdd, None, None, &side);
    commands.push("op".into());
    commands.push(format!("let lk{index} = -i(vsup)*{}", number(vdd)));
    commands.push(format!("print lk{index}"));
    commands.push("destroy all".into());
    commands
}

/// One point of one arc: both input edges in one transient, with delay (d), transition (t), input
/// charge (q), supply charge (p) and the settled output (s) of each edge, named e1 and e2.
pub fn point_commands(cell: &Cell, vdd: f64, kit: &KitHeader, arc: &Arc, point: &Point, divisor: f64) -> Vec<String> {
    let span = window(cell, vdd, kit, point, divisor);
    let mut commands = levels(cell, vdd, Some(&span), Some(arc.input), &arc.side);
    commands.push(format!("alter cload = {}", number(point.load as f64 * 1e-18)));
    commands.push(format!("tran {step} {stop} 0 {step}", step = number(span.step), stop = number(span.stop)));

    let input = cell.inputs[arc.input].to_ascii_lowercase();
    let output = cell.output.to_ascii_lowercase();
    for (edge, start, end, input_rising) in span.edges() {
        let output_rising = input_rising != arc.negative;
        let in_pct = if input_rising { kit.input_threshold_pct_rise } else { kit.input_threshold_pct_fall };
        let out_pct = if output_rising { kit.output_threshold_pct_rise } else { kit.output_threshold_pct_fall };
        let (lower, upper) = if output_rising { (kit.slew_lower_threshold_pct_rise, kit.slew_upper_threshold_pct_rise) } else { (kit.slew_lower_threshold_pct_fall, kit.slew_upper_threshold_pct_fall) };
        let (in_word, out_word) = (if input_rising { "rise" } else { "fall" }, if output_rising { "rise" } else { "fall" });
        let (first, second) = if output_rising { (lower, upper) } else { (upper, lower) };
        let td = number(start * 0.999);
        let name = format!("e{edge}");
        commands.push(format!("meas tran {name}d trig v({input}) val={} td={td} {in_word}=1 targ v({output}) val={} td={td} {out_word}=1", number(in_pct / 100.0 * vdd), number(out_pct / 100.0 * vdd)));
        commands.push(format!("meas tran {name}t trig v({output}) val={} td={td} {out_word}=1 targ v({output}) val={} td={td} {out_word}=1", number(first / 100.0 * vdd), number(second / 100.0 * vdd)));
        commands.push(format!("meas tran {name}q integ i({}) from={} to={}", source(&input), number(start), number(end)));
        commands.push(format!("meas tran {name}p integ i(vsup) from={} to={}", number(start), number(end)));
        // ngspice can't find a value at the very last time point, so the settling probe sits just before it
        commands.push(format!("meas tran {name}s find v({output}) at={}", number(end - 1e-3 * (end - start))));
    }
    commands.push("destroy all".into());
    commands
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inverter() -> Cell {
        Cell::load(Path::new(env!("CARGO_MANIFEST_DIR")), "kdd_hvt", "inv_1").unwrap()
    }

    #[test]
    fn the_switching_input_ramps_and_the_edges_meet_at_t1() {
        let cell = inverter();
        let kit = KitHeader::nearest("tt", 1.8, 85.0).unwrap();
        let point = Point { arc: 0, slew: 100_000, load: 10_000 };
        let span = window(&cell, 1.8, &kit, &point, 1.0);
        // a 100 ps 20-80% slew is a 166.7 ps full ramp; tau is 25 kOhm x 13 fF = 325 ps, so the step is
        // sqrt(325 ps x 0.01 ps) = 1.803 ps, under 325 ps / 60
        assert!((span.ramp_rise - 166.67e-12).abs() < 0.01e-12, "{}", span.ramp_rise);
        assert!((span.step - 1.8028e-12).abs() < 0.0001e-12, "{}", span.step);
        // at 1.30 V and 150 fF tau is 25 kOhm x 2.654 x 153 fF = 10.15 ns, and the step 10.07 ps
        let heavy = window(&cell, 1.3, &kit, &Point { arc: 0, slew: 5_000, load: 150_000 }, 1.0);
        assert!((heavy.step - 10.075e-12).abs() < 0.01e-12, "{}", heavy.step);
        assert!((span.t1 - (10e-12 + 166.67e-12 + 1300e-12 + 20e-12)).abs() < 0.01e-12);
        let commands = point_commands(&cell, 1.8, &kit, &cell.arcs()[0], &point, 1.0);
        assert_eq!(commands[0], format!("alter @vin_a[pwl] = [ 0.000000e0 0.000000e0 1.000000e-11 0.000000e0 {} 1.800000e0 {} 1.800000e0 {} 0.000000e0 ]", number(10e-12 + span.ramp_rise), number(span.t1), number(span.t1 + span.ramp_fall)));
        assert_eq!(commands[1], "alter cload = 1.000000e-14");
        assert!(commands.iter().any(|line| line.starts_with("meas tran e1d trig v(a) val=9.000000e-1 td=9.990000e-12 rise=1 targ v(y) val=9.000000e-1")));
        assert!(commands.iter().any(|line| line.starts_with("meas tran e2t trig v(y) val=3.600000e-1") && line.ends_with("rise=1")));
        assert_eq!(commands.last().unwrap(), "destroy all");
        // halving the step changes nothing else
        let finer = point_commands(&cell, 1.8, &kit, &cell.arcs()[0], &point, 2.0);
        assert_eq!(commands.iter().filter(|line| !finer.contains(line)).count(), 1);
    }

    #[test]
    fn shifts_and_held_levels_are_altered() {
        let cell = inverter();
        let shifts = BTreeMap::from([("xmn0".to_string(), 0.035), ("xmp0".to_string(), 0.0599)]);
        assert_eq!(shift_commands(&shifts), ["alter v.xdut.xmn0.vshift dc = 3.500000e-2", "alter v.xdut.xmp0.vshift dc = 5.990000e-2"]);
        let high = leakage_commands(&cell, 1.3, &[true], 1);
        assert!(high[0].ends_with("1.300000e0 1.000000e-9 1.300000e0 1.010000e-9 1.300000e0 ]"), "{}", high[0]);
        assert_eq!(high[2], "let lk1 = -i(vsup)*1.300000e0");
        let text = circuit("t", &cell, "* header\n", Path::new("/x/inv_1.sp"));
        assert!(text.contains("xdut a 0 0 vpwr vpwr y kdd_hvt__inv_1\n") && text.contains("vin_a a 0 pwl(") && text.ends_with(".end\n"), "{text}");
    }
}
