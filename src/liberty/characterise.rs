use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::cells::{Arc, Cell};
use crate::corners::Corner;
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
pub const DELAY_MARGIN: f64 = 0.8; // of the 5% or 2 ps allowance, under the arcs and delay_unseen gates
pub const MAX_ADDED_PER_AXIS: usize = 16;
pub const MAX_ROUNDS: usize = 12;

// Settling window: a deliberately weak pull-up estimate, so the window is long enough at every load.
const R_WEAK_OHM: f64 = 25e3;
const SELF_LOAD_F: f64 = 3e-15;
const SETTLE_TAU: f64 = 10.0;
// The largest step is a fraction of the output's own time scale, not the input ramp's: with a slow
// input and a light load the output still falls in tens of ps, and a step tied to the ramp moved
// that delay by 0.2 ps, as much as the shift check allows below 40 ps.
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

/// Below this fresh delay the delay bound is its 2 ps arm, and the shift is compared as a difference.
pub const SHIFT_FLOOR_S: f64 = DELAY_FLOOR_S / (DELAY_PCT / 100.0);

/// The plan's relative shift error, (aged - fresh) / fresh of model against reference, in points.
/// A zero fresh delay gives an infinite error.
pub fn relative_shift_error_pt(model_fresh: f64, model_aged: f64, reference_fresh: f64, reference_aged: f64) -> f64 {
    if model_fresh == 0.0 || reference_fresh == 0.0 {
        return f64::INFINITY;
    }
    100.0 * ((model_aged - model_fresh) / model_fresh - (reference_aged - reference_fresh) / reference_fresh).abs()
}

/// The shift figure of shift_unseen and of the centre check: the relative form where the reference
/// fresh delay is 40 ps or more, and below it the aged-minus-fresh difference in points of 40 ps.
/// The hvt inverters fall in negative time at slow inputs and light loads, and near that zero the
/// relative form is the fresh delay's own interpolation error over a vanishing denominator.
pub fn shift_error_pt(model_fresh: f64, model_aged: f64, reference_fresh: f64, reference_aged: f64) -> f64 {
    if reference_fresh.abs() >= SHIFT_FLOOR_S {
        relative_shift_error_pt(model_fresh, model_aged, reference_fresh, reference_aged)
    } else {
        100.0 * ((model_aged - model_fresh) - (reference_aged - reference_fresh)).abs() / SHIFT_FLOOR_S
    }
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
        let mut row = Vec::new();
        for load in &axes.loads {
            match measured.get(&Point { arc, slew: *slew, load: *load }) {
                Some(found) => row.push(figure.of(found)),
                None => fail!("grid point {slew} fs, {load} aF of arc {arc} was never simulated"),
            }
        }
        values.push(row);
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

/// What a mode's characterisation gives: shared axes per cell, and every point at every corner.
pub struct ModeResult {
    pub axes: BTreeMap<String, Axes>,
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
}

/// Characterises every cell at every corner of one mode on shared axes, checks every grid-cell
/// centre and adds axis points where a delay, transition or shift misses, up to the count limits.
pub fn characterise_mode(setup: &ModeSetup) -> Result<ModeResult> {
    let fresh = match setup.corners.first() {
        Some(corner) if !corner.is_aged() => corner,
        _ => fail!("a mode's corners begin with its fresh corner"),
    };
    if setup.corners.iter().any(|corner| corner.mode != fresh.mode || corner.vdd != fresh.vdd || corner.temp != fresh.temp) {
        fail!("corners {} do not share one mode", setup.corners.iter().map(|corner| corner.name.as_str()).collect::<Vec<_>>().join(", "));
    }
    let mut result = ModeResult {
        axes: setup.cells.iter().map(|cell| (cell.name.clone(), Axes::base(cell.drive))).collect(),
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

    for round in 0..MAX_ROUNDS {
        result.rounds = round + 1;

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
            for corner in setup.corners.iter().filter(|corner| !corner.is_envelope()) {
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

        // ENVELOPES OF HELD STATES
        for envelope in setup.corners.iter().filter(|corner| corner.is_envelope()) {
            let parts: Vec<&Corner> = setup.corners.iter().filter(|corner| corner.held.is_some() && corner.base_name() == envelope.name).collect();
            if parts.is_empty() {
                fail!("corner {} has no held-state corner to take the slowest of", envelope.name);
            }
            for cell in setup.cells {
                let maps: Vec<&BTreeMap<Point, Measured>> = parts.iter().map(|part| &result.measured[&(part.name.clone(), cell.name.clone())]).collect();
                let mut slowest = BTreeMap::new();
                for point in maps[0].keys() {
                    let found: Vec<&Measured> = maps.iter().map(|map| map.get(point).ok_or_else(|| crate::error(format!("{} lacks point {point:?} in one held state", cell.name)))).collect::<Result<_>>()?;
                    slowest.insert(*point, slowest_of(&found)?);
                }
                let leakages: Vec<&Vec<f64>> = parts.iter().map(|part| &result.leakage[&(part.name.clone(), cell.name.clone())]).collect();
                let leakage = (0..leakages[0].len()).map(|state| Ok(greatest(leakages.iter().map(|values| values[state]))?.unwrap())).collect::<Result<Vec<f64>>>()?;
                result.measured.insert((envelope.name.clone(), cell.name.clone()), slowest);
                result.leakage.insert((envelope.name.clone(), cell.name.clone()), leakage);
            }
        }

        // CENTRE CHECK
        let mut misses = Vec::new();
        for cell in setup.cells {
            let axes = &result.axes[&cell.name];
            let fresh_points = &result.measured[&(fresh.name.clone(), cell.name.clone())];
            for corner in setup.corners {
                let points = &result.measured[&(corner.name.clone(), cell.name.clone())];
                let mut worst = (0.0f64, 0.0f64);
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
                            worst.0 = worst.0.max(ratio);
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
                            if corner.is_aged() && figure.is_delay() {
                                let points_off = shift_error_pt(fresh_table.at(x, y)?, model, figure.of(&fresh_points[&at]), reference);
                                worst.1 = worst.1.max(points_off);
                                if !(points_off <= SHIFT_MARGIN_PT) {
                                    misses.push(miss(points_off, true));
                                }
                            }
                        }
                    }
                }
                result.worst_centre.insert((corner.name.clone(), cell.name.clone()), worst);
            }
        }
        result.misses = misses;
        if result.misses.is_empty() {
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
        let mut grew = false;
        for (cell, (slew_intervals, load_intervals)) in splits {
            let axes = result.axes.get_mut(&cell).unwrap();
            for (is_slew, intervals) in [(true, slew_intervals), (false, load_intervals)] {
                let count = added.entry((cell.clone(), is_slew)).or_default();
                let axis = if is_slew { &mut axes.slews } else { &mut axes.loads };
                let mut fresh_points = Vec::new();
                for interval in intervals {
                    if *count >= MAX_ADDED_PER_AXIS || axis[interval + 1] - axis[interval] < 2 {
                        continue;
                    }
                    fresh_points.push(geometric_midpoint(axis[interval], axis[interval + 1]));
                    *count += 1;
                }
                if !fresh_points.is_empty() {
                    grew = true;
                    axis.extend(fresh_points);
                    axis.sort();
                    axis.dedup();
                }
            }
        }
        if !grew {
            break;
        }
    }
    Ok(result)
}

/// Each figure's greatest value over the held states, taken one figure at a time.
pub fn slowest_of(found: &[&Measured]) -> Result<Measured> {
    let most = |pick: &dyn Fn(&Measured) -> f64| -> Result<f64> {
        match greatest(found.iter().map(|measured| pick(measured)))? {
            Some(value) => Ok(value),
            None => fail!("no held state to take the slowest of"),
        }
    };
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
    Ok(LibCell { name: cell.name.clone(), area: cell.area, leakage, inputs, output: cell.output.clone(), function: cell.function.clone(), arcs: timing })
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
        // model +7.25%, reference +6.24% on delays over 40 ps: 1.01 points
        let error = shift_error_pt(100e-12, 107.25e-12, 200e-12, 212.48e-12);
        assert!((error - 1.01).abs() < 1e-9, "{error}");
        // fresh and aged swapped is a shift of the other sign, far off
        assert!(shift_error_pt(107.25e-12, 100e-12, 200e-12, 212.48e-12) > 10.0);
        assert!(shift_error_pt(100e-12, 106e-12, 100e-12, 106e-12).abs() < 1e-12);
        assert!(relative_shift_error_pt(0.0, 10e-12, 5e-12, 10e-12).is_infinite());
        assert!(relative_shift_error_pt(5e-12, 10e-12, 0.0, 10e-12).is_infinite());
    }

    #[test]
    fn shift_error_below_forty_ps_compares_differences() {
        // fresh delays near zero: model difference 35.3 ps, reference 35.0 ps, 0.3 ps in 40 ps is 0.75 points
        let error = shift_error_pt(-23.0e-12, 12.3e-12, -22.8e-12, 12.2e-12);
        assert!((error - 0.75).abs() < 1e-9, "{error}");
        // just past the floor the relative form applies again
        let above = shift_error_pt(40.1e-12, 44.1e-12, 40.1e-12, 44.0e-12);
        assert!((above - 100.0 * 0.1 / 40.1).abs() < 1e-9, "{above}");
        assert!(shift_error_pt(0.0, 10e-12, 0.0, 10e-12).abs() < 1e-12);
        // both delays 1 ps high at 36.38 ps of fresh delay: the relative form is 0.82 point off and
        // the difference form sees nothing, which is the easing that stands in the pending list
        assert!((relative_shift_error_pt(37.38e-12, 48.47e-12, 36.38e-12, 47.47e-12) - 0.82).abs() < 0.01);
        assert!(shift_error_pt(37.38e-12, 48.47e-12, 36.38e-12, 47.47e-12) < 1e-9);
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
    fn slowest_takes_each_figure_alone_in_either_order() {
        let mut first = Measured::default();
        let mut second = Measured::default();
        first.rise.delay = 259.5e-12;
        second.rise.delay = 239.2e-12;
        first.fall.delay = -23.0e-12;
        second.fall.delay = 12.0e-12;
        first.input_rising_charge = 1.0;
        second.input_rising_charge = 2.0;
        for found in [[&first, &second], [&second, &first]] {
            let slowest = slowest_of(&found).unwrap();
            assert_eq!(slowest.rise.delay, 259.5e-12);
            assert_eq!(slowest.fall.delay, 12.0e-12);
            assert_eq!(slowest.input_rising_charge, 2.0);
        }
        second.fall.transition = f64::NAN;
        assert!(slowest_of(&[&first, &second]).is_err());
        assert!(slowest_of(&[]).is_err());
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
