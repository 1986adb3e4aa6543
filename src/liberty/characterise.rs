use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::cells::{Arc, Cell};
use crate::corners::{Bound, Corner};
use crate::jobs;
use crate::liberty::kit::KitHeader;
use crate::liberty::{InputPin, LibCell, Table, TimingArc};
use crate::spice;
use crate::{fail, greatest, Result};

// GRID
pub const GRID_POINTS: usize = 7;
pub const SLEW_MIN_S: f64 = 5e-12;
pub const SLEW_MAX_S: f64 = 1.5e-9;
pub const LOAD_MIN_F: f64 = 0.5e-15; // per unit of drive
pub const LOAD_MAX_F: f64 = 150e-15;

// CENTRE CHECK
pub const DELAY_PCT: f64 = 5.0;
pub const DELAY_FLOOR_S: f64 = 2e-12;
pub const SHIFT_MARGIN_PT: f64 = 0.4; // under the 0.5 point gate of shift_unseen
pub const DELAY_MARGIN: f64 = 0.8; // of the 5% or 2 ps allowance, under the arcs and static_unseen gates
pub const MAX_ADDED_PER_AXIS: usize = 16;
pub const MAX_ROUNDS: usize = 12;

// Settling window: a deliberately weak pull-up estimate, so the window is long enough at every load.
const R_WEAK_OHM: f64 = 25e3;
const SELF_LOAD_F: f64 = 3e-15;
const SETTLE_TAU: f64 = 10.0;
// The largest step is a fraction of the output's own time scale, not the input ramp's: with a slow
// input and a light load the output still falls in tens of ps, and a step tied to the ramp moved
// that delay by 0.2 ps.
const STEPS_PER_TAU: f64 = 60.0;
const SETTLED_FRACTION: f64 = 0.01;
const START_S: f64 = 10e-12;

/// Slews in femtoseconds and loads in attofarads, so a point is an exact key and prints exactly.
#[derive(Clone, Debug, PartialEq)]
pub struct Axes {
    pub slews: Vec<i64>,
    pub loads: Vec<i64>,
}

pub fn log_axis(first: f64, last: f64, count: usize, unit: f64) -> Vec<i64> {
    (0..count).map(|index| (first * (last / first).powf(index as f64 / (count - 1) as f64) / unit).round() as i64).collect()
}

impl Axes {
    pub fn base(drive: f64) -> Axes {
        Axes { slews: log_axis(SLEW_MIN_S, SLEW_MAX_S, GRID_POINTS, 1e-15), loads: log_axis(LOAD_MIN_F * drive, LOAD_MAX_F * drive, GRID_POINTS, 1e-18) }
    }

    pub fn slew_seconds(&self) -> Vec<f64> {
        self.slews.iter().map(|slew| *slew as f64 * 1e-15).collect()
    }

    pub fn load_farads(&self) -> Vec<f64> {
        self.loads.iter().map(|load| *load as f64 * 1e-18).collect()
    }

    pub fn centres(&self) -> Vec<(usize, usize, i64, i64)> {
        let mut centres = Vec::new();
        for i in 0..self.slews.len() - 1 {
            for j in 0..self.loads.len() - 1 {
                centres.push((i, j, (self.slews[i] + self.slews[i + 1]) / 2, (self.loads[j] + self.loads[j + 1]) / 2));
            }
        }
        centres
    }
}

/// Measured on one output edge at one point.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Edge {
    pub delay: f64,
    pub transition: f64,
    pub input_charge: f64, // coulombs drawn from the input source, magnitude
    pub energy: f64,       // joules from the supply, less leakage and the load's CV^2
}

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Measured {
    pub rise: Edge, // output rising
    pub fall: Edge,
    pub input_rising_charge: f64,
    pub input_falling_charge: f64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Point {
    pub arc: usize,
    pub slew: i64,
    pub load: i64,
}

/// One ngspice process: every point of one cell at one corner.
pub struct Job<'a> {
    pub cell: &'a Cell,
    pub corner: &'a Corner,
    pub header: String,
    pub netlist: PathBuf,
    pub folder: PathBuf,
    pub points: Vec<Point>,
}

#[derive(Debug)]
pub struct JobResult {
    pub measured: BTreeMap<Point, Measured>,
    pub leakage: Vec<f64>, // watts, by state index
}

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

struct Window {
    ramp_rise: f64,
    ramp_fall: f64,
    t1: f64,
    stop: f64,
    step: f64,
}

fn window(cell: &Cell, vdd: f64, kit: &KitHeader, point: &Point) -> Window {
    let slew = point.slew as f64 * 1e-15;
    let load = point.load as f64 * 1e-18;
    let (ramp_rise, ramp_fall) = (kit.ramp(slew, true), kit.ramp(slew, false));
    let tau = R_WEAK_OHM * (1.8 / vdd).powi(3) / cell.drive * (load + SELF_LOAD_F * cell.drive);
    let t1 = START_S + ramp_rise + SETTLE_TAU * tau + 20e-12;
    let stop = t1 + ramp_fall + SETTLE_TAU * tau + 20e-12;
    let step = tau / STEPS_PER_TAU;
    Window { ramp_rise, ramp_fall, t1, stop, step }
}

fn level_name(cell: &Cell, pin: usize, after: bool) -> String {
    format!("lvl_{}_{}", cell.inputs[pin].to_ascii_lowercase(), if after { 1 } else { 0 })
}

/// The deck of one job. The switching input rises at START_S and falls at t1; the others hold.
pub fn deck(job: &Job, kit: &KitHeader, arcs: &[Arc], states: &[Vec<bool>]) -> String {
    let cell = job.cell;
    let vdd = job.corner.vdd;
    let mut text = format!("* kilodaydrift characterise {} at {}\n", cell.name, job.corner.name);
    text += &job.header;
    text += &format!(".include \"{}\"\n", job.netlist.display());
    text += &format!(".param ramp_rise=1e-11 ramp_fall=1e-11 cload=1e-15 t0={} t1=1e-9\n", number(START_S));
    for pin in 0..cell.inputs.len() {
        text += &format!(".param {}=0 {}=0\n", level_name(cell, pin, false), level_name(cell, pin, true));
    }
    let nodes: Vec<String> = cell.inputs.iter().map(|pin| pin.to_ascii_lowercase()).chain(["0", "0", "vpwr", "vpwr"].map(String::from)).chain([cell.output.to_ascii_lowercase()]).collect();
    text += &format!("xdut {} {}\n", nodes.join(" "), cell.name);
    text += "vsup vpwr 0 {vdd}\n";
    for pin in 0..cell.inputs.len() {
        let (low, high) = (level_name(cell, pin, false), level_name(cell, pin, true));
        text += &format!(
            "vin_{name} {name} 0 pwl(0 {{{low}}} {{t0}} {{{low}}} {{t0+ramp_rise}} {{{high}}} {{t1}} {{{high}}} {{t1+ramp_fall}} {{{low}}})\n",
            name = cell.inputs[pin].to_ascii_lowercase()
        );
    }
    text += &format!("cload {} 0 {{cload}}\n", cell.output.to_ascii_lowercase());
    text += ".control\n";

    let set_levels = |text: &mut String, levels: &[(usize, f64, f64)]| {
        for (pin, before, after) in levels {
            *text += &format!("alterparam {}={}\n", level_name(cell, *pin, false), number(*before));
            *text += &format!("alterparam {}={}\n", level_name(cell, *pin, true), number(*after));
        }
    };

    // LEAKAGE
    for (index, state) in states.iter().enumerate() {
        let levels: Vec<(usize, f64, f64)> = state.iter().enumerate().map(|(pin, high)| (pin, if *high { vdd } else { 0.0 }, if *high { vdd } else { 0.0 })).collect();
        set_levels(&mut text, &levels);
        text += "reset\nop\n";
        text += &format!("let lk{index} = -i(vsup)*{}\nprint lk{index}\n", number(vdd));
    }

    // TRANSIENTS
    let output = cell.output.to_ascii_lowercase();
    for (index, point) in job.points.iter().enumerate() {
        let arc = &arcs[point.arc];
        let span = window(cell, vdd, kit, point);
        let mut levels = vec![(arc.input, 0.0, vdd)];
        levels.extend(arc.side.iter().map(|(pin, high)| (*pin, if *high { vdd } else { 0.0 }, if *high { vdd } else { 0.0 })));
        set_levels(&mut text, &levels);
        text += &format!("alterparam ramp_rise={}\nalterparam ramp_fall={}\n", number(span.ramp_rise), number(span.ramp_fall));
        text += &format!("alterparam cload={}\nalterparam t1={}\n", number(point.load as f64 * 1e-18), number(span.t1));
        text += &format!("reset\ntran {step} {stop} 0 {step}\n", step = number(span.step), stop = number(span.stop));

        let input = cell.inputs[arc.input].to_ascii_lowercase();
        let source = format!("vin_{input}");
        for (edge, start, end, input_rising) in [(1, START_S, span.t1, true), (2, span.t1, span.stop, false)] {
            let output_rising = input_rising != arc.negative;
            let in_pct = if input_rising { kit.input_threshold_pct_rise } else { kit.input_threshold_pct_fall };
            let out_pct = if output_rising { kit.output_threshold_pct_rise } else { kit.output_threshold_pct_fall };
            let (lower, upper) = if output_rising {
                (kit.slew_lower_threshold_pct_rise, kit.slew_upper_threshold_pct_rise)
            } else {
                (kit.slew_lower_threshold_pct_fall, kit.slew_upper_threshold_pct_fall)
            };
            let (in_word, out_word) = (if input_rising { "rise" } else { "fall" }, if output_rising { "rise" } else { "fall" });
            let (first, second) = if output_rising { (lower, upper) } else { (upper, lower) };
            let td = number(start * 0.999);
            let name = format!("m{index}e{edge}");
            text += &format!(
                "meas tran {name}d trig v({input}) val={} td={td} {in_word}=1 targ v({output}) val={} td={td} {out_word}=1\n",
                number(in_pct / 100.0 * vdd),
                number(out_pct / 100.0 * vdd)
            );
            text += &format!(
                "meas tran {name}t trig v({output}) val={} td={td} {out_word}=1 targ v({output}) val={} td={td} {out_word}=1\n",
                number(first / 100.0 * vdd),
                number(second / 100.0 * vdd)
            );
            text += &format!("meas tran {name}q integ i({source}) from={} to={}\n", number(start), number(end));
            text += &format!("meas tran {name}p integ i(vsup) from={} to={}\n", number(start), number(end));
            // ngspice can't find a value at the very last time point, so the settling probe sits just before it
            text += &format!("meas tran {name}s find v({output}) at={}\n", number(end - 1e-3 * (end - start)));
        }
    }
    text += ".endc\n.end\n";
    text
}

/// Whether an output ended its window within 1% of the supply of its rail.
pub fn is_settled(volts: f64, rail: f64, vdd: f64) -> bool {
    (volts - rail).abs() <= SETTLED_FRACTION * vdd
}

/// Runs one job's deck and reads every figure. A missing figure fails the job and keeps its folder.
pub fn run_job(job: &Job, kit: &KitHeader, arcs: &[Arc], states: &[Vec<bool>]) -> Result<JobResult> {
    let text = deck(job, kit, arcs, states);
    let outcome = spice::run(&job.folder, &text)?;
    let vdd = job.corner.vdd;
    let mut leakage = Vec::new();
    for index in 0..states.len() {
        let watts = spice::take(&outcome, &format!("lk{index}"), &job.folder)?;
        if watts < 0.0 {
            fail!("{} at {}: leakage in state {index} is negative ({watts:e} W); see {}", job.cell.name, job.corner.name, job.folder.display());
        }
        leakage.push(watts);
    }
    let mut measured = BTreeMap::new();
    for (index, point) in job.points.iter().enumerate() {
        let arc = &arcs[point.arc];
        let span = window(job.cell, vdd, kit, point);
        let load = point.load as f64 * 1e-18;
        let mut found = Measured::default();
        for (edge, start, end, input_rising) in [(1, START_S, span.t1, true), (2, span.t1, span.stop, false)] {
            let output_rising = input_rising != arc.negative;
            let name = format!("m{index}e{edge}");
            let state_after: usize = {
                let mut bits = 0usize;
                bits |= (input_rising as usize) << arc.input;
                for (pin, high) in &arc.side {
                    bits |= (*high as usize) << pin;
                }
                bits
            };
            let supplied = -spice::take(&outcome, &format!("{name}p"), &job.folder)? * vdd;
            let load_energy = if output_rising { load * vdd * vdd } else { 0.0 };
            let result = Edge {
                delay: spice::take(&outcome, &format!("{name}d"), &job.folder)?,
                transition: spice::take(&outcome, &format!("{name}t"), &job.folder)? / kit.slew_derate_from_library,
                input_charge: spice::take(&outcome, &format!("{name}q"), &job.folder)?.abs(),
                energy: supplied - load_energy - leakage[state_after] * (end - start),
            };
            let settled = spice::take(&outcome, &format!("{name}s"), &job.folder)?;
            let rail = if output_rising { vdd } else { 0.0 };
            if !is_settled(settled, rail, vdd) {
                fail!(
                    "{} at {}: the output is at {settled:.4} V, not settled to {rail} V, at the end of edge {edge} of point {index} ({} fs, {} aF); see {}",
                    job.cell.name,
                    job.corner.name,
                    point.slew,
                    point.load,
                    job.folder.display()
                );
            }
            if !(result.transition > 0.0) {
                fail!("{} at {}: point {index} edge {edge} has transition {:e} s; see {}", job.cell.name, job.corner.name, result.transition, job.folder.display());
            }
            if output_rising {
                found.rise = result;
            } else {
                found.fall = result;
            }
            if input_rising {
                found.input_rising_charge = result.input_charge;
            } else {
                found.input_falling_charge = result.input_charge;
            }
        }
        measured.insert(*point, found);
    }
    Ok(JobResult { measured, leakage })
}

// DECLARED DOMAIN

/// A fresh delay within the 2 ps arm of the delay bound can't be told from zero.
pub const CLEAR_OF_ZERO_S: f64 = DELAY_FLOOR_S;
/// What a delay is claimed to: halving the time step moves no delay by more than this.
pub const DELAY_RESOLUTION_S: f64 = 0.1e-12;
pub const SHIFT_BOUND_PT: f64 = 0.5; // the shift_unseen gate
const EDGE_SNAP: f64 = 0.99;

#[derive(Clone, Debug, PartialEq)]
pub struct Limit {
    pub value: i64, // fs for a transition, aF for a load
    pub reason: String,
}

/// The operating domain that a cell declares in one mode, shared by every corner of the mode.
#[derive(Clone, Debug, PartialEq)]
pub struct Domain {
    pub max_transition: Limit,
    pub min_capacitance: Limit,
    pub max_capacitance: Limit,
}

impl Domain {
    /// Whether grid cell (i, j) lies inside. A cell that straddles max_capacitance before it
    /// becomes an axis point counts as inside.
    pub fn holds_cell(&self, axes: &Axes, i: usize, j: usize) -> bool {
        axes.slews[i + 1] <= self.max_transition.value && axes.loads[j] >= self.min_capacitance.value && axes.loads[j] < self.max_capacitance.value
    }
}

fn measured_at<'a>(points: &'a BTreeMap<Point, Measured>, arc: usize, slew: i64, load: i64) -> Result<&'a Measured> {
    match points.get(&Point { arc, slew, load }) {
        Some(found) => Ok(found),
        None => fail!("grid point {slew} fs, {load} aF of arc {arc} was never simulated"),
    }
}

/// How far the fresh delay at one point stands clear of zero, in seconds: the fresh delay less the
/// least that it must be. It must be 2 ps, and it must be large enough that an error of the delay
/// resolution on both the fresh and the aged delay moves (aged - fresh) / fresh by at most the
/// shift bound, which is 100 dt |aged - fresh| / fresh^2 <= 0.5 point.
pub fn clearance(fresh: f64, aged: &[f64]) -> Result<f64> {
    let mut needed = CLEAR_OF_ZERO_S;
    for value in aged {
        let least = (100.0 * DELAY_RESOLUTION_S * (value - fresh).abs() / SHIFT_BOUND_PT).sqrt();
        needed = greatest([needed, least])?.unwrap();
    }
    if fresh.is_nan() {
        fail!("a fresh delay is NaN");
    }
    Ok(fresh - needed)
}

/// The least load at which every fresh delay, of every arc and edge at every slew up to
/// `max_slew`, stands clear of zero against every aged corner of the mode, at that load and every
/// heavier axis point, and never below `floor`. Between axis points the edge is read linearly,
/// rounded up to 10 aF; an axis point up to 1% above it is taken instead. With `on_axis` only axis
/// points count.
pub fn clear_load(axes: &Axes, arcs: usize, fresh: &BTreeMap<Point, Measured>, aged: &[(&str, &BTreeMap<Point, Measured>)], max_slew: i64, floor: i64, on_axis: bool) -> Result<Limit> {
    let slews: Vec<i64> = axes.slews.iter().copied().filter(|slew| *slew <= max_slew).collect();
    // the least clearance over a load, with the point that sets it
    let worst_at = |load: i64| -> Result<(f64, String)> {
        let mut worst: Option<(f64, String)> = None;
        for arc in 0..arcs {
            for slew in &slews {
                let reference = measured_at(fresh, arc, *slew, load)?;
                for figure in [Figure::CellRise, Figure::CellFall] {
                    let mut values = Vec::new();
                    for (_, points) in aged {
                        values.push(figure.of(measured_at(points, arc, *slew, load)?));
                    }
                    let value = clearance(figure.of(reference), &values)?;
                    if worst.as_ref().map_or(true, |(least, _)| value < *least) {
                        let shifts: Vec<String> = aged.iter().zip(&values).map(|((corner, _), aged)| format!("{corner} {:+.0}%", 100.0 * (aged - figure.of(reference)) / figure.of(reference))).collect();
                        let mut words = format!("the fresh {} is {:.1} ps at {:.1} ps and {:.2} fF", figure.name(), figure.of(reference) * 1e12, *slew as f64 * 1e-3, load as f64 * 1e-3);
                        if !shifts.is_empty() {
                            words += &format!(" ({})", shifts.join(", "));
                        }
                        worst = Some((value, words));
                    }
                }
            }
        }
        worst.ok_or_else(|| crate::error("no slew lies within the max_transition"))
    };
    let mut first = axes.loads.len();
    let mut clear = (f64::NAN, String::new()); // the worst at the least clear load
    let mut below: Option<(usize, f64, String)> = None;
    for index in (0..axes.loads.len()).rev() {
        let (value, words) = worst_at(axes.loads[index])?;
        if !(value >= 0.0) {
            below = Some((index, value, words));
            break;
        }
        first = index;
        clear = (value, words);
    }
    if first == axes.loads.len() {
        fail!("no load of the axis keeps every fresh delay clear of zero");
    }
    let rule = format!("at least {:.0} ps, and 100 x {:.1} ps x |aged - fresh| / fresh^2 within {SHIFT_BOUND_PT} point", CLEAR_OF_ZERO_S * 1e12, DELAY_RESOLUTION_S * 1e12);
    let (value, reason) = match below {
        None => (axes.loads[first], format!("the first load index; {}", clear.1)),
        Some((index, short, words)) => {
            let (low, high) = (axes.loads[index], axes.loads[first]);
            let edge = if on_axis { high } else { ((low as f64 + short / (short - clear.0) * (high - low) as f64) as i64 + 9) / 10 * 10 };
            let edge = axes.loads.iter().copied().filter(|load| *load >= edge && *load as f64 <= edge as f64 / EDGE_SNAP).min().unwrap_or(edge).min(high);
            (edge, format!("{words}, which is not clear of zero ({rule})"))
        }
    };
    Ok(if floor > value { Limit { value: floor, reason: String::new() } } else { Limit { value, reason } })
}

/// The largest load at which the output transition of every arc, at every corner of the mode and
/// every slew up to `max_slew`, stays within the last slew index. Between axis points the crossing
/// is read linearly, as a table is read, and rounded down to 10 aF; an axis point up to 1% under it
/// is taken instead. With `on_axis` only axis points count.
pub fn transition_load(axes: &Axes, arcs: usize, corners: &[(&str, &BTreeMap<Point, Measured>)], max_slew: i64, on_axis: bool) -> Result<Limit> {
    let limit = *axes.slews.last().unwrap() as f64 * 1e-15;
    let last = *axes.loads.last().unwrap();
    let mut found: Option<(i64, String)> = None;
    let mut longest: Option<f64> = None;
    for (corner, points) in corners {
        for arc in 0..arcs {
            for slew in axes.slews.iter().filter(|slew| **slew <= max_slew) {
                for figure in [Figure::RiseTransition, Figure::FallTransition] {
                    let mut previous: Option<(i64, f64)> = None;
                    for load in &axes.loads {
                        let transition = figure.of(measured_at(points, arc, *slew, *load)?);
                        if transition.is_nan() {
                            fail!("{corner}: the {} at {slew} fs, {load} aF is NaN", figure.name());
                        }
                        if transition <= limit {
                            previous = Some((*load, transition));
                            if *load == last {
                                longest = Some(longest.map_or(transition, |value: f64| value.max(transition)));
                            }
                            continue;
                        }
                        let Some((low, low_transition)) = previous else {
                            fail!("{corner}: the {} is {:.1} ps at the lightest load, past the last slew index", figure.name(), transition * 1e12);
                        };
                        let crossing = if on_axis { low } else { ((low as f64 + (limit - low_transition) / (transition - low_transition) * (load - low) as f64) as i64 / 10 * 10).max(low) };
                        if found.as_ref().map_or(true, |(value, _)| crossing < *value) {
                            found = Some((
                                crossing,
                                format!(
                                    "the {} at {corner} reaches {:.1} ps at {:.2} fF and {:.1} ps input slew, past the last slew index of {:.1} ps",
                                    figure.name(),
                                    transition * 1e12,
                                    *load as f64 * 1e-3,
                                    *slew as f64 * 1e-3,
                                    limit * 1e12
                                ),
                            ));
                        }
                        break;
                    }
                }
            }
        }
    }
    Ok(match found {
        // an axis point within 1% under the crossing serves, so the edge gains no crowd of points
        Some((value, reason)) => Limit { value: axes.loads.iter().copied().filter(|load| *load <= value && *load as f64 >= EDGE_SNAP * value as f64).max().unwrap_or(value), reason },
        None => Limit { value: last, reason: format!("the last load index; the longest output transition there is {:.1} ps, within the last slew index", longest.unwrap_or(f64::NAN) * 1e12) },
    })
}

// CENTRE CHECK AND REFINEMENT

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Figure {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl Figure {
    pub const ALL: [Figure; 4] = [Figure::CellRise, Figure::CellFall, Figure::RiseTransition, Figure::FallTransition];

    pub fn name(self) -> &'static str {
        match self {
            Figure::CellRise => "cell_rise",
            Figure::CellFall => "cell_fall",
            Figure::RiseTransition => "rise_transition",
            Figure::FallTransition => "fall_transition",
        }
    }

    pub fn of(self, measured: &Measured) -> f64 {
        match self {
            Figure::CellRise => measured.rise.delay,
            Figure::CellFall => measured.fall.delay,
            Figure::RiseTransition => measured.rise.transition,
            Figure::FallTransition => measured.fall.transition,
        }
    }

    pub fn is_delay(self) -> bool {
        matches!(self, Figure::CellRise | Figure::CellFall)
    }
}

/// Error over allowance for the compound bound "5% or 2 ps": at most 1.0 passes.
pub fn delay_ratio(model: f64, reference: f64) -> f64 {
    (model - reference).abs() / (DELAY_PCT / 100.0 * reference.abs()).max(DELAY_FLOOR_S)
}

/// The shift figure of shift_unseen and of the centre check: (aged - fresh) / fresh of the model
/// against the reference, in percentage points. It has no bound where a fresh delay reaches zero,
/// which the declared domain keeps out, so a fresh delay at or below zero is an error.
pub fn shift_error_pt(model_fresh: f64, model_aged: f64, reference_fresh: f64, reference_aged: f64) -> Result<f64> {
    for (what, fresh) in [("ngspice", reference_fresh), ("library", model_fresh)] {
        if !(fresh > 0.0) {
            fail!("the {what} fresh delay is {:.3} ps, at or below zero, where the shift has no bound", fresh * 1e12);
        }
    }
    let error = 100.0 * ((model_aged - model_fresh) / model_fresh - (reference_aged - reference_fresh) / reference_fresh).abs();
    if !error.is_finite() {
        fail!("the shift error is {error}");
    }
    Ok(error)
}

/// The shift figure at one point of one arc, with an error that names both.
pub fn shift_error_at(what: &str, arc: usize, figure: Figure, slew: f64, load: f64, model: (f64, f64), reference: (f64, f64)) -> Result<f64> {
    shift_error_pt(model.0, model.1, reference.0, reference.1)
        .map_err(|problem| crate::error(format!("{what} arc {arc} {} at {:.1} ps and {:.2} fF, inside the declared domain: {}", figure.name(), slew * 1e12, load * 1e15, problem.0)))
}

#[derive(Clone, Debug)]
pub struct Miss {
    pub cell: String,
    pub corner: String,
    pub arc: usize,
    pub figure: Figure,
    pub shift: bool,
    pub slew_interval: usize,
    pub load_interval: usize,
    pub slew: i64,
    pub load: i64,
    pub error: f64, // ratio for a delay or transition, points for a shift
}

pub fn table_of(axes: &Axes, arc: usize, figure: Figure, measured: &BTreeMap<Point, Measured>) -> Result<Table> {
    let mut values = Vec::new();
    for slew in &axes.slews {
        values.push(axes.loads.iter().map(|load| Ok(figure.of(measured_at(measured, arc, *slew, *load)?))).collect::<Result<Vec<f64>>>()?);
    }
    Ok(Table { index_1: axes.slew_seconds(), index_2: axes.load_farads(), values })
}

/// Largest linear-interpolation error expected over one interval of one axis, from the second
/// divided difference of the nearest three points.
fn curvature_error(axis: &[f64], values: &[f64], interval: usize) -> f64 {
    if axis.len() < 3 {
        return 0.0;
    }
    let start = interval.min(axis.len() - 3);
    let (x, f) = (&axis[start..start + 3], &values[start..start + 3]);
    let second = ((f[2] - f[1]) / (x[2] - x[1]) - (f[1] - f[0]) / (x[1] - x[0])) / (x[2] - x[0]);
    let width = axis[interval + 1] - axis[interval];
    (second * width * width / 4.0).abs()
}

/// Which axis a missed grid cell should split: the one whose own curvature predicts the larger error.
pub fn split_slew(table: &Table, slew_interval: usize, load_interval: usize) -> bool {
    let along_slew: f64 = (load_interval..=load_interval + 1)
        .map(|j| curvature_error(&table.index_1, &table.values.iter().map(|row| row[j]).collect::<Vec<_>>(), slew_interval))
        .sum();
    let along_load: f64 = (slew_interval..=slew_interval + 1).map(|i| curvature_error(&table.index_2, &table.values[i], load_interval)).sum();
    along_slew >= along_load
}

fn geometric_midpoint(low: i64, high: i64) -> i64 {
    ((low as f64 * high as f64).sqrt().round() as i64).clamp(low + 1, high - 1)
}

/// What a mode's characterisation gives: shared axes and a declared domain per cell, and every
/// point at every corner.
pub struct ModeResult {
    pub axes: BTreeMap<String, Axes>,
    pub domains: BTreeMap<String, Domain>,
    pub no_domain: BTreeMap<String, String>, // cells whose measured domain is empty, with the reason
    pub measured: BTreeMap<(String, String), BTreeMap<Point, Measured>>, // (corner, cell)
    pub leakage: BTreeMap<(String, String), Vec<f64>>,
    pub misses: Vec<Miss>,
    pub rounds: usize,
    pub simulated_points: usize,
    pub processes: usize,
    pub process_seconds: f64, // wall time of every ngspice process, summed
    pub worst_centre: BTreeMap<(String, String), (f64, f64)>, // (corner, cell): worst delay ratio, worst shift points
}

pub struct ModeSetup<'a> {
    pub cells: &'a [Cell],
    pub corners: &'a [Corner], // one mode; the fresh corner first
    pub kit: &'a KitHeader,
    pub header: &'a dyn Fn(&Corner) -> Result<String>,
    pub netlist: &'a dyn Fn(&Corner, &Cell) -> PathBuf,
    pub runs: &'a Path,
    pub workers: usize,
    pub keep: bool,
    pub rounds: usize, // MAX_ROUNDS outside tests
    pub start: Option<&'a BTreeMap<String, Axes>>, // starting axes by cell, else the base grid
}

/// The shift misses that no axis point can mend move min_capacitance above them, so the domain
/// keeps what the relative shift holds; the reason names the worst of them.
fn raise_floor(misses: &[&Miss], axes: &Axes, domain: &Domain) -> Result<Option<(i64, String)>> {
    let Some(top) = misses.iter().map(|miss| miss.load_interval + 1).max() else {
        return Ok(None);
    };
    let Some(floor) = axes.loads.get(top).copied().filter(|load| *load < domain.max_capacitance.value) else {
        return Ok(None);
    };
    let most = greatest(misses.iter().map(|miss| miss.error))?.unwrap();
    let worst = misses.iter().find(|miss| miss.error == most).unwrap();
    Ok(Some((
        floor,
        format!(
            "the relative shift at grid-cell centres below this load missed {SHIFT_MARGIN_PT} point once no axis point could be added (worst {:.2} points, {} at {}, {:.1} ps and {:.2} fF)",
            worst.error,
            worst.figure.name(),
            worst.corner,
            worst.slew as f64 * 1e-3,
            worst.load as f64 * 1e-3
        ),
    )))
}

/// Characterises every cell at every corner of one mode on shared axes, declares each cell's
/// domain, checks every grid-cell centre and adds axis points where a delay, transition or shift
/// misses, up to the count limits. Points are added only when another round simulates them.
pub fn characterise_mode(setup: &ModeSetup) -> Result<ModeResult> {
    let fresh = match setup.corners.first() {
        Some(corner) if !corner.is_aged() => corner,
        _ => fail!("a mode's corners begin with its fresh corner"),
    };
    if setup.corners.iter().any(|corner| corner.mode != fresh.mode || corner.vdd != fresh.vdd || corner.temp != fresh.temp) {
        fail!("corners {} do not share one mode", setup.corners.iter().map(|corner| corner.name.as_str()).collect::<Vec<_>>().join(", "));
    }
    let mut result = ModeResult {
        axes: setup.cells.iter().map(|cell| (cell.name.clone(), setup.start.and_then(|start| start.get(&cell.name).cloned()).unwrap_or_else(|| Axes::base(cell.drive)))).collect(),
        domains: BTreeMap::new(),
        no_domain: BTreeMap::new(),
        measured: BTreeMap::new(),
        leakage: BTreeMap::new(),
        misses: Vec::new(),
        rounds: 0,
        simulated_points: 0,
        processes: 0,
        process_seconds: 0.0,
        worst_centre: BTreeMap::new(),
    };
    let mut added: BTreeMap<(String, bool), usize> = BTreeMap::new();
    let mut floors: BTreeMap<String, (i64, String)> = BTreeMap::new(); // least load kept, by cell

    for round in 0..setup.rounds {
        result.rounds = round + 1;
        let last_round = round + 1 == setup.rounds;

        // JOBS FOR POINTS NOT YET SIMULATED
        let mut pending = Vec::new();
        for cell in setup.cells {
            let axes = &result.axes[&cell.name];
            let arcs = cell.arcs();
            let mut wanted = BTreeSet::new();
            for arc in 0..arcs.len() {
                for slew in &axes.slews {
                    for load in &axes.loads {
                        wanted.insert(Point { arc, slew: *slew, load: *load });
                    }
                }
                for (_, _, slew, load) in axes.centres() {
                    wanted.insert(Point { arc, slew, load });
                }
            }
            for corner in setup.corners.iter().filter(|corner| !corner.is_bound()) {
                let known = result.measured.get(&(corner.name.clone(), cell.name.clone()));
                let points: Vec<Point> = wanted.iter().filter(|point| known.map_or(true, |known| !known.contains_key(point))).cloned().collect();
                if !points.is_empty() {
                    pending.push(Job {
                        cell,
                        corner,
                        header: (setup.header)(corner)?,
                        netlist: (setup.netlist)(corner, cell),
                        folder: setup.runs.join(&corner.name).join(&cell.name).join(format!("round{round}")),
                        points,
                    });
                }
            }
        }
        result.simulated_points += pending.iter().map(|job| job.points.len()).sum::<usize>();
        let (kit, keep) = (setup.kit, setup.keep);
        let outcomes = jobs::run_all(&format!("characterise {} round {}", fresh.mode, round + 1), &pending, setup.workers, |job| {
            let arcs = job.cell.arcs();
            let started = std::time::Instant::now();
            let outcome = run_job(job, kit, &arcs, &job.cell.states());
            if outcome.is_ok() && !keep {
                let _ = std::fs::remove_dir_all(&job.folder);
            }
            outcome.map(|done| (done, started.elapsed().as_secs_f64()))
        });
        result.processes += pending.len();
        for (job, outcome) in pending.iter().zip(outcomes) {
            let (outcome, seconds) = outcome.map_err(|problem| crate::error(format!("{} at {}: {}", job.cell.name, job.corner.name, problem.0)))?;
            result.process_seconds += seconds;
            let key = (job.corner.name.clone(), job.cell.name.clone());
            result.measured.entry(key.clone()).or_default().extend(outcome.measured);
            result.leakage.insert(key, outcome.leakage);
        }

        // BOUNDS OF HELD STATES
        for bound in setup.corners.iter().filter(|corner| corner.is_bound()) {
            let parts: Vec<&Corner> = setup.corners.iter().filter(|corner| corner.enters(bound)).collect();
            if !parts.iter().any(|part| part.held.is_some()) {
                fail!("corner {} has no held-state corner to be taken from", bound.name);
            }
            let kind = bound.bound.unwrap();
            for cell in setup.cells {
                let maps: Vec<&BTreeMap<Point, Measured>> = parts.iter().map(|part| &result.measured[&(part.name.clone(), cell.name.clone())]).collect();
                let taken = bound_of_points(&maps, kind).map_err(|problem| crate::error(format!("{} at {}: {}", cell.name, bound.name, problem.0)))?;
                let leakages: Vec<&Vec<f64>> = parts.iter().map(|part| &result.leakage[&(part.name.clone(), cell.name.clone())]).collect();
                let leakage = (0..leakages[0].len()).map(|state| extreme(leakages.iter().map(|values| values[state]), kind)).collect::<Result<Vec<f64>>>()?;
                result.measured.insert((bound.name.clone(), cell.name.clone()), taken);
                result.leakage.insert((bound.name.clone(), cell.name.clone()), leakage);
            }
        }

        // DOMAINS
        for cell in setup.cells {
            let axes = &result.axes[&cell.name];
            let arcs = cell.arcs().len();
            let max_slew = *axes.slews.last().unwrap();
            let max_transition = Limit { value: max_slew, reason: "the last slew index; no input slew past it was simulated".into() };
            let corners: Vec<(&str, &BTreeMap<Point, Measured>)> = setup.corners.iter().map(|corner| (corner.name.as_str(), &result.measured[&(corner.name.clone(), cell.name.clone())])).collect();
            let max_capacitance = transition_load(axes, arcs, &corners, max_slew, last_round).map_err(|problem| crate::error(format!("{} in mode {}: {}", cell.name, fresh.mode, problem.0)))?;
            let (floor, floor_reason) = floors.get(&cell.name).cloned().unwrap_or((0, String::new()));
            let fresh_points = &result.measured[&(fresh.name.clone(), cell.name.clone())];
            let aged: Vec<(&str, &BTreeMap<Point, Measured>)> = corners.iter().filter(|(name, _)| *name != fresh.name).copied().collect();
            let mut min_capacitance = clear_load(axes, arcs, fresh_points, &aged, max_slew, floor, last_round).map_err(|problem| crate::error(format!("{} in mode {}: {}", cell.name, fresh.mode, problem.0)))?;
            if min_capacitance.reason.is_empty() {
                min_capacitance.reason = floor_reason;
            }
            // an empty domain leaves the cell out of the mode, and the other cells go on
            if !(min_capacitance.value < max_capacitance.value) {
                let reason = format!("min_capacitance {:.2} fF ({}) is not below max_capacitance {:.2} fF ({})", min_capacitance.value as f64 * 1e-3, min_capacitance.reason, max_capacitance.value as f64 * 1e-3, max_capacitance.reason);
                result.domains.remove(&cell.name);
                result.no_domain.insert(cell.name.clone(), reason);
                continue;
            }
            result.no_domain.remove(&cell.name);
            result.domains.insert(cell.name.clone(), Domain { max_transition, min_capacitance, max_capacitance });
        }

        // CENTRE CHECK
        let mut misses = Vec::new();
        for cell in setup.cells {
            let axes = &result.axes[&cell.name];
            let Some(domain) = result.domains.get(&cell.name) else { continue };
            let fresh_points = &result.measured[&(fresh.name.clone(), cell.name.clone())];
            for corner in setup.corners {
                let points = &result.measured[&(corner.name.clone(), cell.name.clone())];
                let (mut ratios, mut shifts) = (Vec::new(), Vec::new());
                for arc in 0..cell.arcs().len() {
                    for figure in Figure::ALL {
                        let table = table_of(axes, arc, figure, points)?;
                        let fresh_table = table_of(axes, arc, figure, fresh_points)?;
                        for (i, j, slew, load) in axes.centres() {
                            let at = Point { arc, slew, load };
                            let (x, y) = (slew as f64 * 1e-15, load as f64 * 1e-18);
                            let model = table.at(x, y)?;
                            let reference = figure.of(&points[&at]);
                            let ratio = delay_ratio(model, reference);
                            ratios.push(ratio);
                            let miss = |error: f64, shift: bool| Miss {
                                cell: cell.name.clone(),
                                corner: corner.name.clone(),
                                arc,
                                figure,
                                shift,
                                slew_interval: i,
                                load_interval: j,
                                slew,
                                load,
                                error,
                            };
                            if !(ratio <= DELAY_MARGIN) {
                                misses.push(miss(ratio, false));
                            }
                            if corner.is_aged() && figure.is_delay() && domain.holds_cell(axes, i, j) {
                                let what = format!("{} at {}", cell.name, corner.name);
                                let points_off = shift_error_at(&what, arc, figure, x, y, (fresh_table.at(x, y)?, model), (figure.of(&fresh_points[&at]), reference))?;
                                shifts.push(points_off);
                                if !(points_off <= SHIFT_MARGIN_PT) {
                                    misses.push(miss(points_off, true));
                                }
                            }
                        }
                    }
                }
                result.worst_centre.insert((corner.name.clone(), cell.name.clone()), (greatest(ratios)?.unwrap_or(0.0), greatest(shifts)?.unwrap_or(0.0)));
            }
        }
        result.misses = misses;
        let edges_on_axis = result.domains.iter().all(|(cell, domain)| {
            let loads = &result.axes[cell].loads;
            loads.contains(&domain.min_capacitance.value) && loads.contains(&domain.max_capacitance.value)
        });
        if (result.misses.is_empty() && edges_on_axis) || last_round {
            break;
        }

        // REFINEMENT
        let mut splits: BTreeMap<String, (BTreeSet<usize>, BTreeSet<usize>)> = BTreeMap::new();
        for miss in &result.misses {
            let cell = setup.cells.iter().find(|cell| cell.name == miss.cell).unwrap();
            let axes = &result.axes[&cell.name];
            let points = &result.measured[&(miss.corner.clone(), cell.name.clone())];
            let mut table = table_of(axes, miss.arc, miss.figure, points)?;
            if miss.shift {
                let fresh_table = table_of(axes, miss.arc, miss.figure, &result.measured[&(fresh.name.clone(), cell.name.clone())])?;
                for (row, fresh_row) in table.values.iter_mut().zip(&fresh_table.values) {
                    for (value, fresh_value) in row.iter_mut().zip(fresh_row) {
                        *value -= fresh_value;
                    }
                }
            }
            // the axis whose curvature predicts the larger error, or the other one once it is full
            let prefer_slew = split_slew(&table, miss.slew_interval, miss.load_interval);
            let full = |is_slew: bool| added.get(&(cell.name.clone(), is_slew)).copied().unwrap_or(0) >= MAX_ADDED_PER_AXIS;
            let entry = splits.entry(cell.name.clone()).or_default();
            if (prefer_slew && !full(true)) || full(false) {
                entry.0.insert(miss.slew_interval);
            } else {
                entry.1.insert(miss.load_interval);
            }
        }
        let mut grew = BTreeSet::new();
        for (cell, (slew_intervals, load_intervals)) in splits {
            let axes = result.axes.get_mut(&cell).unwrap();
            for (is_slew, intervals) in [(true, slew_intervals), (false, load_intervals)] {
                let count = added.entry((cell.clone(), is_slew)).or_default();
                let axis = if is_slew { &mut axes.slews } else { &mut axes.loads };
                let mut new_points = Vec::new();
                for interval in intervals {
                    if *count >= MAX_ADDED_PER_AXIS || axis[interval + 1] - axis[interval] < 2 {
                        continue;
                    }
                    new_points.push(geometric_midpoint(axis[interval], axis[interval + 1]));
                    *count += 1;
                }
                if !new_points.is_empty() {
                    grew.insert(cell.clone());
                    axis.extend(new_points);
                    axis.sort();
                    axis.dedup();
                }
            }
        }

        // DOMAIN EDGES
        let mut moved = false;
        for cell in setup.cells {
            let Some(domain) = result.domains.get(&cell.name) else { continue };
            let axes = result.axes.get_mut(&cell.name).unwrap();
            if !grew.contains(&cell.name) {
                let stuck: Vec<&Miss> = result.misses.iter().filter(|miss| miss.cell == cell.name && miss.shift).collect();
                if let Some((load, reason)) = raise_floor(&stuck, axes, domain)? {
                    floors.insert(cell.name.clone(), (load, reason));
                    moved = true;
                }
            }
            for edge in [domain.min_capacitance.value, domain.max_capacitance.value] {
                if !axes.loads.contains(&edge) {
                    axes.loads.insert(axes.loads.partition_point(|load| *load < edge), edge);
                    moved = true;
                }
            }
        }
        if grew.is_empty() && !moved {
            break;
        }
    }
    Ok(result)
}

fn extreme(values: impl IntoIterator<Item = f64>, kind: Bound) -> Result<f64> {
    let found = match kind {
        Bound::Slowest => greatest(values)?,
        Bound::Fastest => crate::least(values)?,
    };
    match found {
        Some(value) => Ok(value),
        None => fail!("no corner to take a bound of"),
    }
}

/// Each figure's greatest value over the corners (slowest) or least (fastest), one figure at a
/// time, so pin charge and energy take the same side as delay.
pub fn bound_of(found: &[&Measured], kind: Bound) -> Result<Measured> {
    let most = |pick: &dyn Fn(&Measured) -> f64| extreme(found.iter().map(|measured| pick(measured)), kind);
    let edge = |pick: &dyn Fn(&Measured) -> Edge| -> Result<Edge> {
        Ok(Edge {
            delay: most(&|measured| pick(measured).delay)?,
            transition: most(&|measured| pick(measured).transition)?,
            input_charge: most(&|measured| pick(measured).input_charge)?,
            energy: most(&|measured| pick(measured).energy)?,
        })
    };
    Ok(Measured {
        rise: edge(&|measured| measured.rise)?,
        fall: edge(&|measured| measured.fall)?,
        input_rising_charge: most(&|measured| measured.input_rising_charge)?,
        input_falling_charge: most(&|measured| measured.input_falling_charge)?,
    })
}

/// The bound at every point of the first map, which every other map must hold too.
pub fn bound_of_points(maps: &[&BTreeMap<Point, Measured>], kind: Bound) -> Result<BTreeMap<Point, Measured>> {
    let Some(first) = maps.first() else {
        fail!("no corner to take a bound of");
    };
    let mut taken = BTreeMap::new();
    for point in first.keys() {
        let found: Vec<&Measured> = maps.iter().map(|map| map.get(point).ok_or_else(|| crate::error(format!("point {point:?} is missing in one corner")))).collect::<Result<_>>()?;
        taken.insert(*point, bound_of(&found, kind)?);
    }
    Ok(taken)
}

fn median(mut values: Vec<f64>) -> Result<f64> {
    if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
        fail!("a median of no values or of a non-finite value was asked for");
    }
    values.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let middle = values.len() / 2;
    Ok(if values.len() % 2 == 1 { values[middle] } else { (values[middle - 1] + values[middle]) / 2.0 })
}

/// The Liberty view of one cell at one corner, from the grid points of its shared axes.
pub fn lib_cell(cell: &Cell, corner: &Corner, mode: &ModeResult) -> Result<LibCell> {
    let key = (corner.name.clone(), cell.name.clone());
    let Some(points) = mode.measured.get(&key) else {
        fail!("{} was not characterised at {}", cell.name, corner.name);
    };
    let axes = &mode.axes[&cell.name];
    let arcs = cell.arcs();
    let energy = |arc: usize, rising: bool| -> Result<Table> {
        let mut table = table_of(axes, arc, if rising { Figure::CellRise } else { Figure::CellFall }, points)?;
        for (i, slew) in axes.slews.iter().enumerate() {
            for (j, load) in axes.loads.iter().enumerate() {
                let found = &points[&Point { arc, slew: *slew, load: *load }];
                table.values[i][j] = if rising { found.rise.energy } else { found.fall.energy };
            }
        }
        Ok(table)
    };

    let mut timing = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        timing.push(TimingArc {
            related_pin: cell.inputs[arc.input].clone(),
            when: if arc.side.is_empty() { None } else { Some(cell.when(&arc.side)) },
            negative: arc.negative,
            cell_rise: table_of(axes, index, Figure::CellRise, points)?,
            cell_fall: table_of(axes, index, Figure::CellFall, points)?,
            rise_transition: table_of(axes, index, Figure::RiseTransition, points)?,
            fall_transition: table_of(axes, index, Figure::FallTransition, points)?,
            rise_power: energy(index, true)?,
            fall_power: energy(index, false)?,
        });
    }

    let mut inputs = Vec::new();
    for (pin, name) in cell.inputs.iter().enumerate() {
        let on_grid = |point: &&Point| arcs[point.arc].input == pin && axes.slews.contains(&point.slew) && axes.loads.contains(&point.load);
        let rising: Vec<f64> = points.iter().filter(|(point, _)| on_grid(point)).map(|(_, found)| found.input_rising_charge / corner.vdd).collect();
        let falling: Vec<f64> = points.iter().filter(|(point, _)| on_grid(point)).map(|(_, found)| found.input_falling_charge / corner.vdd).collect();
        inputs.push(InputPin { name: name.clone(), rise_capacitance: median(rising)?, fall_capacitance: median(falling)? });
    }

    let leakage = mode.leakage[&key]
        .iter()
        .zip(cell.states())
        .map(|(watts, state)| (cell.when(&state.iter().cloned().enumerate().collect::<Vec<_>>()), *watts))
        .collect();
    let Some(domain) = mode.domains.get(&cell.name) else {
        fail!("{} has no declared domain in mode {}", cell.name, corner.mode);
    };
    Ok(LibCell {
        name: cell.name.clone(),
        area: cell.area,
        leakage,
        inputs,
        output: cell.output.clone(),
        function: cell.function.clone(),
        arcs: timing,
        max_transition: domain.max_transition.value as f64 * 1e-15,
        min_capacitance: domain.min_capacitance.value as f64 * 1e-18,
        max_capacitance: domain.max_capacitance.value as f64 * 1e-18,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn base_axes_span_the_grid() {
        let axes = Axes::base(4.0);
        assert_eq!(axes.slews.len(), 7);
        assert_eq!(axes.slews[0], 5000);
        assert_eq!(axes.slews[6], 1_500_000);
        assert_eq!(axes.loads[0], 2000);
        assert_eq!(axes.loads[6], 600_000);
        assert_eq!(axes.centres().len(), 36);
        assert!(axes.centres().iter().all(|(_, _, slew, load)| !axes.slews.contains(slew) && !axes.loads.contains(load)));
    }

    #[test]
    fn delay_ratio_just_past_each_side_of_the_compound_bound() {
        // 5% of 100 ps is 5 ps
        assert!(delay_ratio(105.0e-12, 100e-12) <= 1.0 + 1e-9);
        assert!(delay_ratio(105.1e-12, 100e-12) > 1.0);
        assert!(delay_ratio(94.9e-12, 100e-12) > 1.0);
        // under 40 ps the 2 ps floor governs
        assert!(delay_ratio(11.9e-12, 10e-12) <= 1.0);
        assert!(delay_ratio(12.1e-12, 10e-12) > 1.0);
        assert!(delay_ratio(-12.1e-12, -10e-12) > 1.0);
    }

    #[test]
    fn shift_error_is_in_points_and_sign_aware() {
        // model +7.25%, reference +6.24%: 1.01 points
        let error = shift_error_pt(100e-12, 107.25e-12, 200e-12, 212.48e-12).unwrap();
        assert!((error - 1.01).abs() < 1e-9, "{error}");
        // fresh and aged swapped is a shift of the other sign, far off
        assert!(shift_error_pt(107.25e-12, 100e-12, 200e-12, 212.48e-12).unwrap() > 10.0);
        assert!(shift_error_pt(100e-12, 106e-12, 100e-12, 106e-12).unwrap().abs() < 1e-12);
        // both delays 1 ps high at 36.38 ps of fresh delay move the relative shift 0.82 point
        assert!((shift_error_pt(37.38e-12, 48.47e-12, 36.38e-12, 47.47e-12).unwrap() - 0.82).abs() < 0.01);
    }

    #[test]
    fn shift_just_past_half_a_point_in_each_sign() {
        // reference +10% on a 50 ps fresh delay; the model reads 10.51%, 9.49% and 10.49%
        let reference = (50e-12, 55e-12);
        let over = shift_error_pt(50e-12, 55.255e-12, reference.0, reference.1).unwrap();
        let under = shift_error_pt(50e-12, 54.745e-12, reference.0, reference.1).unwrap();
        let inside = shift_error_pt(50e-12, 55.245e-12, reference.0, reference.1).unwrap();
        assert!(over > 0.5 && over < 0.52, "{over}");
        assert!(under > 0.5 && under < 0.52, "{under}");
        assert!(inside < 0.5 && inside > 0.48, "{inside}");
    }

    #[test]
    fn fresh_delay_at_or_below_zero_names_the_arc_and_the_point() {
        let problem = shift_error_at("kdd_hvt__inv_1 at aged_hold_nominal_held1", 0, Figure::CellFall, 1073.8e-12, 0.61e-15, (4.2e-12, 30e-12), (-0.5e-12, 29e-12)).unwrap_err().0;
        assert!(problem.contains("arc 0 cell_fall at 1073.8 ps and 0.61 fF") && problem.contains("-0.500 ps"), "{problem}");
        assert!(shift_error_at("x", 0, Figure::CellRise, 1e-10, 1e-15, (50e-12, 55e-12), (50e-12, 55e-12)).is_ok());
    }

    #[test]
    fn fresh_delay_at_or_below_zero_is_an_error() {
        assert!(shift_error_pt(5e-12, 10e-12, 0.0, 10e-12).unwrap_err().0.contains("ngspice fresh delay"));
        assert!(shift_error_pt(5e-12, 10e-12, -23e-12, 12e-12).is_err());
        assert!(shift_error_pt(0.0, 10e-12, 5e-12, 10e-12).unwrap_err().0.contains("library fresh delay"));
        assert!(shift_error_pt(5e-12, f64::NAN, 5e-12, 10e-12).is_err());
        assert!(shift_error_pt(0.01e-12, 10e-12, 0.01e-12, 10e-12).is_ok());
    }

    // a 3 x 3 grid of one arc: slews 10, 100, 1000 ps and loads 1, 10, 100 fF
    fn small_axes() -> Axes {
        Axes { slews: vec![10_000, 100_000, 1_000_000], loads: vec![1_000, 10_000, 100_000] }
    }

    fn grid(rise: impl Fn(usize, usize) -> f64, fall: impl Fn(usize, usize) -> f64) -> BTreeMap<Point, Measured> {
        let axes = small_axes();
        let mut points = BTreeMap::new();
        for (i, slew) in axes.slews.iter().enumerate() {
            for (j, load) in axes.loads.iter().enumerate() {
                let mut found = Measured::default();
                found.rise.delay = rise(i, j);
                found.fall.delay = fall(i, j);
                found.rise.transition = rise(i, j);
                found.fall.transition = fall(i, j);
                points.insert(Point { arc: 0, slew: *slew, load: *load }, found);
            }
        }
        points
    }

    #[test]
    fn clearance_just_past_each_rule() {
        // 20 ps fresh and 40 ps aged: 100 x 0.1 ps x 20 ps / (20 ps)^2 is exactly the 0.5 point bound
        let at = |fresh: f64, aged: &[f64]| clearance(fresh * 1e-12, &aged.iter().map(|value| value * 1e-12).collect::<Vec<_>>()).unwrap();
        assert!(at(20.0, &[39.9]) > 0.0 && at(20.0, &[40.1]) < 0.0);
        // an aged delay faster than fresh counts the same, and the worst corner rules in either order
        assert!(at(20.0, &[-0.1]) < 0.0 && at(20.0, &[0.1]) > 0.0);
        assert!(at(20.0, &[30.0, 40.1]) < 0.0 && at(20.0, &[40.1, 30.0]) < 0.0);
        // with no shift the 2 ps rule stands
        assert!(at(1.99, &[1.99]) < 0.0 && at(2.01, &[2.01]) > 0.0 && at(2.01, &[]) > 0.0);
        assert!(clearance(f64::NAN, &[1e-11]).is_err());
        assert!(clearance(2e-11, &[f64::NAN]).is_err());
    }

    #[test]
    fn clear_load_reads_the_edge_of_the_clear_loads() {
        let axes = small_axes();
        let plain = |_: usize, j: usize| [30e-12, 50e-12, 100e-12][j];
        let healthy = |_: usize, j: usize| [20e-12, 40e-12, 90e-12][j];
        // the slowest input falls in -20, 10 and 60 ps fresh, and the held-high state in 10, 25 and
        // 70 ps; at 10 fF the fall must be sqrt(100 x 0.1 ps x 15 ps / 0.5) = 17.32 ps, so the
        // clearance is -7.32 ps there and 60 - 14.14 = 45.86 ps at 100 fF, and the edge lies at
        // 10 + 7.32 / 53.18 x 90 = 22.39 fF
        let fresh = grid(plain, |i, j| if i == 2 { [-20e-12, 10e-12, 60e-12][j] } else { healthy(i, j) });
        let held1 = grid(plain, |i, j| if i == 2 { [10e-12, 25e-12, 70e-12][j] } else { healthy(i, j) });
        let held0 = grid(plain, |i, j| if i == 2 { [-40e-12, 5e-12, 55e-12][j] } else { healthy(i, j) });
        for aged in [[("held0", &held0), ("held1", &held1)], [("held1", &held1), ("held0", &held0)]] {
            let limit = clear_load(&axes, 1, &fresh, &aged, 1_000_000, 0, false).unwrap();
            assert_eq!(limit.value, 22_390);
            assert!(limit.reason.contains("cell_fall is 10.0 ps at 1000.0 ps and 10.00 fF (held") && limit.reason.contains("held1 +150%"), "{}", limit.reason);
        }
        // on the last round the clear axis point, and a floor above the edge rules
        assert_eq!(clear_load(&axes, 1, &fresh, &[("held1", &held1)], 1_000_000, 0, true).unwrap().value, 100_000);
        assert_eq!(clear_load(&axes, 1, &fresh, &[("held1", &held1)], 1_000_000, 50_000, false).unwrap().value, 50_000);
        // a max_transition below the slow row leaves it out, so the first load serves
        let first = clear_load(&axes, 1, &fresh, &[("held1", &held1)], 100_000, 0, false).unwrap();
        assert_eq!(first.value, 1_000);
        assert!(first.reason.starts_with("the first load index"), "{}", first.reason);
        // nothing clear, a missing point and a NaN fail
        assert!(clear_load(&axes, 1, &grid(|_, _| 1e-12, healthy), &[], 1_000_000, 0, false).is_err());
        let mut missing = held1.clone();
        missing.remove(&Point { arc: 0, slew: 100_000, load: 10_000 });
        assert!(clear_load(&axes, 1, &fresh, &[("held1", &missing)], 1_000_000, 0, false).is_err());
        assert!(clear_load(&axes, 1, &grid(plain, |_, j| if j == 1 { f64::NAN } else { 50e-12 }), &[], 1_000_000, 0, false).is_err());
    }

    #[test]
    fn transition_load_reads_the_crossing_of_the_last_slew_index() {
        let axes = small_axes();
        // the last slew index is 1000 ps; the rise of the slowest row runs 100, 400, 1600 ps, so it
        // crosses at 10 + (1000 - 400) / (1600 - 400) * 90 = 55 fF
        let short = |_: usize, j: usize| [50e-12, 200e-12, 900e-12][j];
        let long = |i: usize, j: usize| if i == 2 { [100e-12, 400e-12, 1600e-12][j] } else { short(i, j) };
        let rows = grid(long, short);
        let limit = transition_load(&axes, 1, &[("one", &rows)], 1_000_000, false).unwrap();
        assert_eq!(limit.value, 55_000);
        assert!(limit.reason.contains("rise_transition at one"), "{}", limit.reason);
        // on the last round only an axis point counts
        assert_eq!(transition_load(&axes, 1, &[("one", &rows)], 1_000_000, true).unwrap().value, 10_000);
        // a second corner whose fall crosses sooner at 10 + 600 / 1800 * 90 = 40 fF wins, in either order
        let other = grid(short, |i, j| if i == 2 { [100e-12, 400e-12, 2200e-12][j] } else { short(i, j) });
        assert_eq!(transition_load(&axes, 1, &[("one", &rows), ("two", &other)], 1_000_000, false).unwrap().value, 40_000);
        assert_eq!(transition_load(&axes, 1, &[("two", &other), ("one", &rows)], 1_000_000, false).unwrap().value, 40_000);
        // all within: the last load index; just past at the heaviest point: just under it
        assert_eq!(transition_load(&axes, 1, &[("one", &grid(short, short))], 1_000_000, false).unwrap().value, 100_000);
        let barely = grid(|i, j| if i == 2 && j == 2 { 1000.1e-12 } else { short(i, j) }, short);
        let value = transition_load(&axes, 1, &[("one", &barely)], 1_000_000, false).unwrap().value;
        assert!(value < 100_000 && value > 99_000, "{value}");
        // an axis point within 1% under the crossing is taken: 54.9 fF at 995 ps, 100 fF at 1600 ps
        // cross at 55.27 fF
        let near = Axes { slews: axes.slews.clone(), loads: vec![1_000, 10_000, 54_900, 100_000] };
        let mut points = BTreeMap::new();
        for slew in &near.slews {
            for (load, transition) in near.loads.iter().zip([100e-12, 400e-12, 995e-12, 1600e-12]) {
                let mut found = Measured::default();
                found.rise.transition = transition;
                found.fall.transition = 50e-12;
                points.insert(Point { arc: 0, slew: *slew, load: *load }, found);
            }
        }
        assert_eq!(transition_load(&near, 1, &[("one", &points)], 1_000_000, false).unwrap().value, 54_900);
        // past the last slew index at the lightest load, a missing point and a NaN fail
        assert!(transition_load(&axes, 1, &[("one", &grid(|_, _| 1.1e-9, short))], 1_000_000, false).is_err());
        let mut missing = rows.clone();
        missing.remove(&Point { arc: 0, slew: 10_000, load: 100_000 });
        assert!(transition_load(&axes, 1, &[("one", &missing)], 1_000_000, false).is_err());
        assert!(transition_load(&axes, 1, &[("one", &grid(|_, _| f64::NAN, short))], 1_000_000, false).is_err());
    }

    #[test]
    fn stuck_shift_misses_raise_min_capacitance_above_them() {
        let axes = Axes { slews: vec![10_000, 100_000], loads: vec![1_000, 2_000, 4_000, 8_000] };
        let domain = Domain {
            max_transition: Limit { value: 100_000, reason: String::new() },
            min_capacitance: Limit { value: 1_000, reason: String::new() },
            max_capacitance: Limit { value: 8_000, reason: String::new() },
        };
        let miss = |load_interval: usize, error: f64| Miss { cell: "c".into(), corner: "aged".into(), arc: 0, figure: Figure::CellFall, shift: true, slew_interval: 0, load_interval, slew: 50_000, load: 1_500, error };
        let (low, high) = (miss(0, 0.9), miss(1, 0.6));
        for misses in [vec![&low, &high], vec![&high, &low]] {
            let (floor, reason) = raise_floor(&misses, &axes, &domain).unwrap().unwrap();
            assert_eq!(floor, 4_000);
            assert!(reason.contains("worst 0.90 points"), "{reason}");
        }
        // a miss in the last interval would leave no load, so the floor stays
        assert!(raise_floor(&[&miss(2, 0.6)], &axes, &domain).unwrap().is_none());
        assert!(raise_floor(&[], &axes, &domain).unwrap().is_none());
        assert!(raise_floor(&[&miss(0, f64::NAN)], &axes, &domain).is_err());
    }

    #[test]
    fn split_goes_to_the_curved_axis() {
        // curved along slew only
        let index_1 = vec![1.0, 2.0, 4.0, 8.0];
        let index_2 = vec![1.0, 2.0, 4.0];
        let curved = Table { index_1: index_1.clone(), index_2: index_2.clone(), values: index_1.iter().map(|x| index_2.iter().map(|y| x * x + y).collect()).collect() };
        assert!(split_slew(&curved, 1, 0));
        let other = Table { index_1: index_1.clone(), index_2: index_2.clone(), values: index_1.iter().map(|x| index_2.iter().map(|y| x + y * y).collect()).collect() };
        assert!(!split_slew(&other, 1, 0));
    }

    #[test]
    fn bounds_take_each_figure_alone_in_either_order() {
        let mut first = Measured::default();
        let mut second = Measured::default();
        first.rise.delay = 259.5e-12;
        second.rise.delay = 239.2e-12;
        first.fall.delay = -23.0e-12;
        second.fall.delay = 12.0e-12;
        first.input_rising_charge = 1.0;
        second.input_rising_charge = 2.0;
        for found in [[&first, &second], [&second, &first]] {
            let slowest = bound_of(&found, Bound::Slowest).unwrap();
            assert_eq!(slowest.rise.delay, 259.5e-12);
            assert_eq!(slowest.fall.delay, 12.0e-12);
            assert_eq!(slowest.input_rising_charge, 2.0);
            let fastest = bound_of(&found, Bound::Fastest).unwrap();
            assert_eq!(fastest.rise.delay, 239.2e-12);
            assert_eq!(fastest.fall.delay, -23.0e-12);
            assert_eq!(fastest.input_rising_charge, 1.0);
        }
        second.fall.transition = f64::NAN;
        assert!(bound_of(&[&first, &second], Bound::Slowest).is_err());
        assert!(bound_of(&[&second, &first], Bound::Fastest).is_err());
        assert!(bound_of(&[], Bound::Slowest).is_err());
        let at = |slew: i64| Point { arc: 0, slew, load: 500 };
        let held = BTreeMap::from([(at(5000), Measured::default()), (at(9000), Measured::default())]);
        let fresh = BTreeMap::from([(at(5000), Measured::default())]);
        assert_eq!(bound_of_points(&[&fresh, &held], Bound::Slowest).unwrap().len(), 1);
        assert!(bound_of_points(&[&held, &fresh], Bound::Slowest).unwrap_err().0.contains("missing"));
        assert!(bound_of_points(&[], Bound::Fastest).is_err());
    }

    #[test]
    fn settling_just_past_one_percent_fails() {
        assert!(is_settled(0.0179, 0.0, 1.8));
        assert!(!is_settled(0.0181, 0.0, 1.8));
        assert!(is_settled(1.7821, 1.8, 1.8));
        assert!(!is_settled(1.7819, 1.8, 1.8));
        assert!(!is_settled(f64::NAN, 1.8, 1.8));
    }

    #[test]
    fn median_of_even_and_odd_sets() {
        assert_eq!(median(vec![3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(vec![4.0, 1.0, 2.0, 3.0]).unwrap(), 2.5);
        assert!(median(vec![]).is_err());
        assert!(median(vec![1.0, f64::NAN]).is_err());
    }
}
