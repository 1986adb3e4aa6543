use std::collections::{BTreeMap, BTreeSet};

use crate::cells::Cell;
use crate::liberty::Table;
use crate::{fail, greatest, Result};

use super::bounds::{bound_of_points, extreme};
use super::domain::{clear_load, transition_load, Domain, Limit};
use super::simulate::Simulator;
use super::{delay_ratio, shift_error_at, sites, table_of, Axes, Figure, Measured, Miss, ModeSetup, Point, Site, DELAY_MARGIN, MAX_ADDED_PER_AXIS, SHIFT_MARGIN_PT};

/// An axis point that refinement added, with the check that asked for it.
#[derive(Clone, Debug)]
pub struct Added {
    pub cell: String,
    pub round: usize, // the round whose check asked for it; the next round simulates it
    pub slew_axis: bool,
    pub value: i64,
    pub misses: Vec<Miss>, // the misses in the interval it splits; none for a capacitance limit
}

/// One cell's characterisation in one mode.
pub struct CellResult {
    pub cell: String,
    pub axes: Axes,
    pub domain: std::result::Result<Domain, String>, // the reason where the measured domain is empty
    pub measured: BTreeMap<(String, String), BTreeMap<Point, Measured>>, // by site: corner and library cell
    pub leakage: BTreeMap<(String, String), Vec<f64>>,
    pub misses: Vec<Miss>,
    pub rounds: usize,
    pub round_points: Vec<usize>, // points simulated, by round
    pub worst_centre: BTreeMap<(String, String), (f64, f64)>,
    pub added: Vec<Added>,
    pub load_seconds: f64,
    pub process_seconds: f64,
}

impl CellResult {
    fn start(cell: &str, axes: Axes) -> CellResult {
        CellResult {
            cell: cell.to_string(),
            axes,
            domain: Err("no round was run".into()),
            measured: BTreeMap::new(),
            leakage: BTreeMap::new(),
            misses: Vec::new(),
            rounds: 0,
            round_points: Vec::new(),
            worst_centre: BTreeMap::new(),
            added: Vec::new(),
            load_seconds: 0.0,
            process_seconds: 0.0,
        }
    }
}

/// Characterises one cell at every corner of a mode in one ngspice process. Each round simulates
/// the grid and grid-cell centres not yet simulated, takes the bounds, declares the domain and
/// checks every centre, and where a delay, transition or shift misses, the axis gains a point for
/// the next round, up to the count limits.
pub fn characterise_cell(setup: &ModeSetup, cell: &Cell) -> Result<CellResult> {
    let fresh = setup.fresh()?;
    let folder = setup.runs.join(&fresh.mode).join(&cell.name);
    let name = format!("{} in mode {}", cell.name, fresh.mode);
    let mut simulator = Simulator::start(&name, &folder, cell, setup.kit, fresh.vdd, &setup.header, &(setup.netlist)(fresh, cell))?;
    let axes = setup.start.and_then(|start| start.get(&cell.name).cloned()).unwrap_or_else(|| Axes::base(cell.drive));
    let sites = sites(setup.corners, cell)?;
    let mut result = CellResult::start(&cell.name, axes);
    let mut added = [0usize; 2]; // slew, load
    let mut floor: (i64, String) = (0, String::new());

    for round in 0..setup.rounds {
        result.rounds = round + 1;
        let last_round = round + 1 == setup.rounds;
        simulate_missing(setup, cell, &sites, &mut simulator, &mut result)?;
        take_bounds(&sites, &mut result)?;
        result.domain = declare_domain(setup, cell, &sites, &result, &floor, last_round)?;
        centre_check(setup, cell, &sites, &mut result)?;
        let Ok(domain) = result.domain.clone() else { break };
        let edges_on_axis = result.axes.loads.contains(&domain.min_capacitance.value) && result.axes.loads.contains(&domain.max_capacitance.value);
        if (result.misses.is_empty() && edges_on_axis) || last_round {
            break;
        }
        let grew = split(setup, &mut result, &mut added, round)?;
        let moved = move_edges(&mut result, &domain, grew, &mut floor, round)?;
        if !grew && !moved {
            break;
        }
    }
    result.load_seconds = simulator.load_seconds();
    result.process_seconds = simulator.seconds();
    drop(simulator);
    if !setup.keep {
        let _ = std::fs::remove_dir_all(&folder);
    }
    Ok(result)
}

/// Every grid point and grid-cell centre of every arc.
fn wanted(cell: &Cell, axes: &Axes) -> BTreeSet<Point> {
    let mut wanted = BTreeSet::new();
    for arc in 0..cell.arcs().len() {
        for slew in &axes.slews {
            for load in &axes.loads {
                wanted.insert(Point { arc, slew: *slew, load: *load });
            }
        }
        for (_, _, slew, load) in axes.centres() {
            wanted.insert(Point { arc, slew, load });
        }
    }
    wanted
}

fn simulate_missing(setup: &ModeSetup, cell: &Cell, sites: &[Site], simulator: &mut Simulator, result: &mut CellResult) -> Result<()> {
    let wanted = wanted(cell, &result.axes);
    let before = simulator.simulated;
    for site in sites.iter().filter(|site| !site.corner.is_bound()) {
        let known = result.measured.entry(site.key()).or_default();
        let points: Vec<Point> = wanted.iter().filter(|point| !known.contains_key(point)).copied().collect();
        if points.is_empty() {
            continue;
        }
        let shifts = (setup.shifts)(&site.corner, &site.cell)?;
        let (found, leakage) = simulator.run(&site.label(), Some(&shifts), &points)?;
        known.extend(found);
        result.leakage.insert(site.key(), leakage);
    }
    result.round_points.push(simulator.simulated - before);
    Ok(())
}

fn take_bounds(sites: &[Site], result: &mut CellResult) -> Result<()> {
    for bound in sites.iter().filter(|site| site.corner.is_bound()) {
        let parts: Vec<&Site> = sites.iter().filter(|site| site.corner.enters(&bound.corner)).collect();
        if !parts.iter().any(|part| part.corner.held) {
            fail!("corner {} has no held variant to be taken from", bound.corner.name);
        }
        let kind = bound.corner.bound.unwrap();
        let maps: Vec<&BTreeMap<Point, Measured>> = parts.iter().map(|part| &result.measured[&part.key()]).collect();
        let taken = bound_of_points(&maps, kind).map_err(|problem| crate::error(format!("{} at {}: {}", result.cell, bound.corner.name, problem.0)))?;
        let leakages: Vec<&Vec<f64>> = parts.iter().map(|part| &result.leakage[&part.key()]).collect();
        let leakage = (0..leakages[0].len()).map(|state| extreme(leakages.iter().map(|values| values[state]), kind)).collect::<Result<Vec<f64>>>()?;
        result.measured.insert(bound.key(), taken);
        result.leakage.insert(bound.key(), leakage);
    }
    Ok(())
}

/// The domain shared by every corner of the mode, or the reason that it is empty, in which case
/// the cell is left out of the mode and the other cells go on.
fn declare_domain(setup: &ModeSetup, cell: &Cell, sites: &[Site], result: &CellResult, floor: &(i64, String), last_round: bool) -> Result<std::result::Result<Domain, String>> {
    let fresh = setup.fresh()?;
    let fresh_key = (fresh.name.clone(), cell.name.clone());
    let axes = &result.axes;
    let arcs = cell.arcs().len();
    let max_slew = *axes.slews.last().unwrap();
    let max_transition = Limit { value: max_slew, reason: "the last slew index; no input slew past it was simulated".into() };
    let labels: Vec<String> = sites.iter().map(Site::label).collect();
    let corners: Vec<(&str, &BTreeMap<Point, Measured>)> = sites.iter().zip(&labels).map(|(site, label)| (label.as_str(), &result.measured[&site.key()])).collect();
    let named = |problem: crate::Error| crate::error(format!("{} in mode {}: {}", cell.name, fresh.mode, problem.0));
    let max_capacitance = transition_load(axes, arcs, &corners, max_slew, last_round).map_err(named)?;
    let aged: Vec<(&str, &BTreeMap<Point, Measured>)> = corners.iter().filter(|(name, _)| *name != fresh.name).copied().collect();
    let mut min_capacitance = clear_load(axes, arcs, &result.measured[&fresh_key], &aged, max_slew, floor.0, last_round).map_err(named)?;
    if min_capacitance.reason.is_empty() {
        min_capacitance.reason = floor.1.clone();
    }
    if !(min_capacitance.value < max_capacitance.value) {
        return Ok(Err(format!(
            "min_capacitance {:.2} fF ({}) is not below max_capacitance {:.2} fF ({})",
            min_capacitance.value as f64 * 1e-3,
            min_capacitance.reason,
            max_capacitance.value as f64 * 1e-3,
            max_capacitance.reason
        )));
    }
    Ok(Ok(Domain { max_transition, min_capacitance, max_capacitance }))
}

/// Bilinear reading of every table at every grid-cell centre against ngspice there: each delay and
/// transition within DELAY_MARGIN of its allowance at every corner, and each aged shift within
/// SHIFT_MARGIN_PT inside the domain.
fn centre_check(setup: &ModeSetup, cell: &Cell, sites: &[Site], result: &mut CellResult) -> Result<()> {
    result.misses.clear();
    let Ok(domain) = &result.domain else { return Ok(()) };
    let fresh = setup.fresh()?;
    let axes = &result.axes;
    let fresh_points = &result.measured[&(fresh.name.clone(), cell.name.clone())];
    for site in sites {
        let (corner, name) = (&site.corner, &site.cell.name);
        let points = &result.measured[&site.key()];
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
                    let miss = |error: f64, shift: bool| Miss { cell: name.clone(), corner: corner.name.clone(), arc, figure, shift, slew_interval: i, load_interval: j, slew, load, error };
                    if !(ratio <= DELAY_MARGIN) {
                        result.misses.push(miss(ratio, false));
                    }
                    if corner.is_aged() && figure.is_delay() && domain.holds_cell(axes, i, j) {
                        let what = format!("{name} at {}", corner.name);
                        let points_off = shift_error_at(&what, arc, figure, x, y, (fresh_table.at(x, y)?, model), (figure.of(&fresh_points[&at]), reference))?;
                        shifts.push(points_off);
                        if !(points_off <= SHIFT_MARGIN_PT) {
                            result.misses.push(miss(points_off, true));
                        }
                    }
                }
            }
        }
        result.worst_centre.insert(site.key(), (greatest(ratios)?.unwrap_or(0.0), greatest(shifts)?.unwrap_or(0.0)));
    }
    Ok(())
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

/// Splits the interval of each missed grid cell on the axis whose curvature predicts the larger
/// error, or on the other once the first is full. Returns whether an axis grew.
fn split(setup: &ModeSetup, result: &mut CellResult, added: &mut [usize; 2], round: usize) -> Result<bool> {
    let fresh = setup.fresh()?;
    let mut intervals: [BTreeMap<usize, Vec<Miss>>; 2] = Default::default();
    for miss in &result.misses {
        let mut table = table_of(&result.axes, miss.arc, miss.figure, &result.measured[&(miss.corner.clone(), miss.cell.clone())])?;
        if miss.shift {
            let fresh_table = table_of(&result.axes, miss.arc, miss.figure, &result.measured[&(fresh.name.clone(), result.cell.clone())])?;
            for (row, fresh_row) in table.values.iter_mut().zip(&fresh_table.values) {
                for (value, fresh_value) in row.iter_mut().zip(fresh_row) {
                    *value -= fresh_value;
                }
            }
        }
        let prefer_slew = split_slew(&table, miss.slew_interval, miss.load_interval);
        let full = |axis: usize| added[axis] >= MAX_ADDED_PER_AXIS;
        if (prefer_slew && !full(0)) || full(1) {
            intervals[0].entry(miss.slew_interval).or_default().push(miss.clone());
        } else {
            intervals[1].entry(miss.load_interval).or_default().push(miss.clone());
        }
    }
    let mut grew = false;
    for (axis_index, chosen) in intervals.into_iter().enumerate() {
        let axis = if axis_index == 0 { &mut result.axes.slews } else { &mut result.axes.loads };
        let mut new_points = Vec::new();
        for (interval, misses) in chosen {
            if added[axis_index] >= MAX_ADDED_PER_AXIS || axis[interval + 1] - axis[interval] < 2 {
                continue;
            }
            let value = geometric_midpoint(axis[interval], axis[interval + 1]);
            new_points.push(value);
            added[axis_index] += 1;
            result.added.push(Added { cell: result.cell.clone(), round, slew_axis: axis_index == 0, value, misses });
        }
        if !new_points.is_empty() {
            grew = true;
            axis.extend(new_points);
            axis.sort();
            axis.dedup();
        }
    }
    Ok(grew)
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

/// Puts both capacitance limits on the load axis, so the next round simulates them, and raises the
/// floor of min_capacitance above shift misses that no axis point mended. A limit that later moves
/// stays on the axis: dropping such points was measured to cost more rounds and points than it
/// saved, because the refinement then asks for points next to them. Returns whether anything moved.
fn move_edges(result: &mut CellResult, domain: &Domain, grew: bool, floor: &mut (i64, String), round: usize) -> Result<bool> {
    let mut moved = false;
    if !grew {
        let stuck: Vec<&Miss> = result.misses.iter().filter(|miss| miss.shift).collect();
        if let Some(raised) = raise_floor(&stuck, &result.axes, domain)? {
            *floor = raised;
            moved = true;
        }
    }
    for edge in [domain.min_capacitance.value, domain.max_capacitance.value] {
        if !result.axes.loads.contains(&edge) {
            result.axes.loads.insert(result.axes.loads.partition_point(|load| *load < edge), edge);
            result.added.push(Added { cell: result.cell.clone(), round, slew_axis: false, value: edge, misses: Vec::new() });
            moved = true;
        }
    }
    Ok(moved)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::Limit;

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
    fn bounds_are_taken_over_a_cells_variants_in_either_order() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let cell = Cell::load(root, "kdd_hvt", "inv_1").unwrap();
        let corners: Vec<crate::corners::Corner> = ["fresh_nominal", "aged_hold_nominal_held", "aged_hold_nominal", "aged_hold_nominal_min"].iter().map(|name| crate::corners::corner(root, name).unwrap()).collect();
        let point = Point { arc: 0, slew: 5_000, load: 500 };
        let at = |rise: f64, fall: f64| {
            let mut measured = Measured::default();
            measured.rise.delay = rise;
            measured.fall.delay = fall;
            BTreeMap::from([(point, measured)])
        };
        // held low rises slowest (259.5 ps) and falls fastest; held high the other way; fresh between
        let sites = super::sites(&corners, &cell).unwrap();
        let names: Vec<String> = sites.iter().map(Site::label).collect();
        assert_eq!(names, ["fresh_nominal", "aged_hold_nominal_held kdd_hvt__inv_1__held0", "aged_hold_nominal_held kdd_hvt__inv_1__held1", "aged_hold_nominal", "aged_hold_nominal_min"]);
        for reversed in [false, true] {
            let mut order = sites.clone();
            if reversed {
                order.swap(1, 2);
            }
            let mut result = CellResult::start(&cell.name, Axes::base(1.0));
            for site in order.iter().filter(|site| !site.corner.is_bound()) {
                let (rise, fall, leakage) = match site.cell.held.as_deref() {
                    Some([false]) => (259.5e-12, -21.7e-12, 9.0),
                    Some(_) => (239.2e-12, 30e-12, 7.0),
                    None => (250e-12, 20e-12, 5.0),
                };
                result.measured.insert(site.key(), at(rise, fall));
                result.leakage.insert(site.key(), vec![leakage, leakage]);
            }
            take_bounds(&order, &mut result).unwrap();
            let slowest = &result.measured[&("aged_hold_nominal".to_string(), cell.name.clone())][&point];
            let fastest = &result.measured[&("aged_hold_nominal_min".to_string(), cell.name.clone())][&point];
            assert_eq!((slowest.rise.delay, slowest.fall.delay), (259.5e-12, 30e-12), "reversed {reversed}");
            assert_eq!((fastest.rise.delay, fastest.fall.delay), (239.2e-12, -21.7e-12), "reversed {reversed}");
            // fresh enters the fastest-of bound and not the slowest-of
            assert_eq!(result.leakage[&("aged_hold_nominal".to_string(), cell.name.clone())], [9.0, 9.0]);
            assert_eq!(result.leakage[&("aged_hold_nominal_min".to_string(), cell.name.clone())], [5.0, 5.0]);
        }
        // a bound with no variant to take from fails
        let lone: Vec<Site> = sites.iter().filter(|site| !site.corner.held).cloned().collect();
        let mut result = CellResult::start(&cell.name, Axes::base(1.0));
        result.measured.insert(lone[0].key(), at(1.0, 1.0));
        result.leakage.insert(lone[0].key(), vec![1.0]);
        assert!(take_bounds(&lone, &mut result).unwrap_err().0.contains("no held variant"));
    }
}
