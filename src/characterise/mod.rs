use std::collections::BTreeMap;
use std::path::Path;

use crate::cells::Cell;
use crate::corners::Corner;
use crate::liberty::kit::KitHeader;
use crate::liberty::Table;
use crate::{fail, jobs, Result};

pub mod bounds;
pub mod deck;
pub mod domain;
pub mod library;
pub mod measure;
pub mod refine;
pub mod session;
pub mod simulate;

pub use bounds::{bound_of, bound_of_points};
pub use domain::{measured_at, Domain, Limit};
pub use library::lib_cell;
pub use measure::{Edge, Measured, Point};
pub use refine::{Added, CellResult};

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

    /// The centre of every grid cell, for every arc.
    pub fn centres(&self, arcs: usize) -> Vec<Check> {
        let mut centres = Vec::new();
        for arc in 0..arcs {
            for i in 0..self.slews.len() - 1 {
                for j in 0..self.loads.len() - 1 {
                    let (slew, load) = ((self.slews[i] + self.slews[i + 1]) / 2, (self.loads[j] + self.loads[j + 1]) / 2);
                    centres.push(Check { point: Point { arc, slew, load }, slew_interval: i, load_interval: j });
                }
            }
        }
        centres
    }
}

/// A point inside one grid cell at which the tables are checked against ngspice.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Check {
    pub point: Point,
    pub slew_interval: usize,
    pub load_interval: usize,
}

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

/// One library cell at one corner of a mode: a family cell, or at a held corner one of its held
/// variants, which the family cell's process enters by the variant's shifts.
#[derive(Clone, Debug)]
pub struct Site {
    pub corner: Corner,
    pub cell: Cell,
}

impl Site {
    pub fn key(&self) -> (String, String) {
        (self.corner.name.clone(), self.cell.name.clone())
    }

    /// The name under which the cell's process enters the site, unique among its sites.
    pub fn label(&self) -> String {
        match self.cell.held {
            Some(_) => format!("{} {}", self.corner.name, self.cell.name),
            None => self.corner.name.clone(),
        }
    }
}

/// A family cell as a corner's library holds it: the cell itself, or at a held corner each of its
/// held variants.
pub fn cells_at(corner: &Corner, cell: &Cell) -> Result<Vec<Cell>> {
    match corner.held {
        true => cell.variants(),
        false => Ok(vec![cell.clone()]),
    }
}

/// A family cell's sites at the corners of a mode, in corner order, each held corner once per variant.
pub fn sites(corners: &[Corner], cell: &Cell) -> Result<Vec<Site>> {
    let mut sites = Vec::new();
    for corner in corners {
        sites.extend(cells_at(corner, cell)?.into_iter().map(|cell| Site { corner: corner.clone(), cell }));
    }
    Ok(sites)
}

/// One mode's characterisation: its cells, its corners (the fresh corner first, then the aged ones,
/// each bound after the held library it is taken from), and how each cell's netlist is found.
pub struct ModeSetup<'a> {
    pub cells: &'a [Cell],
    pub corners: &'a [Corner],
    pub kit: &'a KitHeader,
    pub header: String,                                                               // models, temperature and supply of the mode
    pub netlist: &'a (dyn Fn(&Corner, &Cell) -> std::path::PathBuf + Sync),           // each cell's netlist at a corner; its process loads the fresh one
    pub shifts: &'a (dyn Fn(&Corner, &Cell) -> Result<BTreeMap<String, f64>> + Sync), // each device's shift at a simulated site
    pub runs: &'a Path,
    pub keep: bool,
    pub rounds: usize,                             // MAX_ROUNDS outside tests
    pub start: Option<&'a BTreeMap<String, Axes>>, // starting axes by cell, else the base grid
}

impl ModeSetup<'_> {
    pub fn fresh(&self) -> Result<&Corner> {
        let fresh = match self.corners.first() {
            Some(corner) if !corner.is_aged() => corner,
            _ => fail!("a mode's corners begin with its fresh corner"),
        };
        if self.corners.iter().any(|corner| corner.mode != fresh.mode || corner.vdd != fresh.vdd || corner.temp != fresh.temp || corner.process != fresh.process) {
            fail!("corners {} do not share one mode", self.corners.iter().map(|corner| corner.name.as_str()).collect::<Vec<_>>().join(", "));
        }
        Ok(fresh)
    }
}

/// What a mode's characterisation gives: each cell's axes and declared domain, shared by every
/// corner of the mode, and every point at every corner.
#[derive(Default)]
pub struct ModeResult {
    pub axes: BTreeMap<String, Axes>,
    pub domains: BTreeMap<String, Domain>,
    pub no_domain: BTreeMap<String, String>, // family cells whose measured domain is empty, with the reason
    pub measured: BTreeMap<(String, String), BTreeMap<Point, Measured>>, // (corner, library cell)
    pub leakage: BTreeMap<(String, String), Vec<f64>>,
    pub misses: Vec<Miss>,
    pub rounds: BTreeMap<String, usize>, // by family cell
    pub simulated_points: usize,
    pub processes: usize,
    pub process_seconds: f64, // wall time of every ngspice process, summed
    pub load_seconds: f64,    // of which loading the circuit and its models
    pub worst_check: BTreeMap<(String, String), (f64, f64)>, // (corner, cell): worst delay ratio, worst shift points
    pub added: Vec<Added>,
    pub round_points: BTreeMap<(String, usize), usize>, // (cell, round): points simulated
}

impl ModeResult {
    fn take(&mut self, done: CellResult) {
        let cell = done.cell.clone();
        self.measured.extend(done.measured);
        self.leakage.extend(done.leakage);
        self.worst_check.extend(done.worst_check);
        match done.domain {
            Ok(domain) => {
                self.domains.insert(cell.clone(), domain);
            }
            Err(reason) => {
                self.no_domain.insert(cell.clone(), reason);
            }
        }
        for (round, count) in done.round_points.iter().enumerate() {
            self.round_points.insert((cell.clone(), round), *count);
        }
        self.axes.insert(cell.clone(), done.axes);
        self.misses.extend(done.misses);
        self.rounds.insert(cell, done.rounds);
        self.simulated_points += done.round_points.iter().sum::<usize>();
        self.processes += 1;
        self.process_seconds += done.process_seconds;
        self.load_seconds += done.load_seconds;
        self.added.extend(done.added);
    }
}

/// Characterises every cell of every mode, one ngspice process per cell and mode on `workers`
/// threads. A cell whose process fails ends the run with its error.
pub fn characterise_modes(setups: &[ModeSetup], workers: usize) -> Result<Vec<ModeResult>> {
    let mut work = Vec::new();
    for (index, setup) in setups.iter().enumerate() {
        setup.fresh()?;
        for cell in setup.cells {
            work.push((index, cell));
        }
    }
    let outcomes = jobs::run_all("characterise", &work, workers, |(index, cell)| refine::characterise_cell(&setups[*index], cell));
    let mut results: Vec<ModeResult> = setups.iter().map(|_| ModeResult::default()).collect();
    for ((index, _), outcome) in work.iter().zip(outcomes) {
        results[*index].take(outcome?);
    }
    Ok(results)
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
        let centres = axes.centres(2);
        assert_eq!(centres.len(), 2 * 36);
        for check in &centres {
            let (i, j) = (check.slew_interval, check.load_interval);
            assert!(axes.slews[i] < check.point.slew && check.point.slew < axes.slews[i + 1], "{check:?}");
            assert!(axes.loads[j] < check.point.load && check.point.load < axes.loads[j + 1], "{check:?}");
        }
        // the cell from 5 ps to 12.94 ps and from 2 fF to 5.18 fF of the second arc
        assert_eq!(centres[36].point, Point { arc: 1, slew: 8_968, load: 3_587 });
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
        let problem = shift_error_at("kdd_hvt__inv_1__held1 at aged_hold_nominal_held", 0, Figure::CellFall, 1073.8e-12, 0.61e-15, (4.2e-12, 30e-12), (-0.5e-12, 29e-12)).unwrap_err().0;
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
}
