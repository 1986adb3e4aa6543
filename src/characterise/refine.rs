use std::collections::{BTreeMap, BTreeSet};

use crate::cells::Cell;
use crate::liberty::Table;
use crate::{fail, greatest, Result};

use super::bounds::{bound_of_points, extreme};
use super::deck::ramp_ends;
use super::domain::{clear_load, transition_load, Domain, Limit};
use super::simulate::Simulator;
use super::{delay_ratio, shift_error_at, sites, table_of, Axes, Check, Figure, Measured, Miss, ModeSetup, Point, Site, DELAY_MARGIN, MAX_ADDED_PER_AXIS, SHIFT_MARGIN_PT};

const ZERO_STEPS: usize = 64; // lines per axis on which a grid cell is searched for a ramp-end crossing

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
    pub worst_check: BTreeMap<(String, String), (f64, f64)>,
    pub checks: Vec<Check>, // of the current axes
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
            worst_check: BTreeMap::new(),
            checks: Vec::new(),
            added: Vec::new(),
            load_seconds: 0.0,
            process_seconds: 0.0,
        }
    }
}

/// Characterises one cell at every corner of a mode in one ngspice process. Each round simulates
/// the grid and the check points of every grid cell not yet simulated, takes the bounds, declares
/// the domain and checks every check point, and where a delay, transition or shift misses, the axis
/// gains a point for the next round, up to the count limits.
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
        let before = simulator.simulated;
        result.checks = result.axes.centres(cell.arcs().len());
        let mut wanted = grid(cell, &result.axes);
        wanted.extend(result.checks.iter().map(|check| check.point));
        simulate_missing(setup, &sites, &mut simulator, &mut result, &wanted)?;
        let on_lines = ramp_end_checks(setup, cell, &sites, &result)?;
        simulate_missing(setup, &sites, &mut simulator, &mut result, &on_lines.iter().map(|check| check.point).collect())?;
        result.checks.extend(on_lines);
        result.round_points.push(simulator.simulated - before);
        take_bounds(&sites, &mut result)?;
        result.domain = declare_domain(setup, cell, &sites, &result, &floor, last_round)?;
        check(setup, cell, &sites, &mut result)?;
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

/// Every grid point of every arc.
fn grid(cell: &Cell, axes: &Axes) -> BTreeSet<Point> {
    let mut wanted = BTreeSet::new();
    for arc in 0..cell.arcs().len() {
        for slew in &axes.slews {
            for load in &axes.loads {
                wanted.insert(Point { arc, slew: *slew, load: *load });
            }
        }
    }
    wanted
}

/// Where the bilinear reading of `excess`, given at a grid cell's corners (lower slew and lower load,
/// upper slew, upper load, both upper), is zero, the point of that line nearest the cell's centre,
/// as fractions of the cell along slew and load. None where the line does not cross the cell.
pub fn zero_nearest_centre(excess: [f64; 4]) -> Result<Option<(f64, f64)>> {
    if excess.iter().any(|value| !value.is_finite()) {
        fail!("a grid cell's corners are {excess:?}");
    }
    let [low, slew_high, load_high, high] = excess;
    if !(excess.iter().any(|value| *value < 0.0) && excess.iter().any(|value| *value > 0.0)) {
        return Ok(None);
    }
    let at = |u: f64, v: f64| (1.0 - u) * (1.0 - v) * low + u * (1.0 - v) * slew_high + (1.0 - u) * v * load_high + u * v * high;
    let root = |a: f64, b: f64| if a != b && a * b <= 0.0 { Some(a / (a - b)) } else { None };
    let mut zeros = Vec::new();
    for step in 0..=ZERO_STEPS {
        let t = step as f64 / ZERO_STEPS as f64;
        if let Some(v) = root(at(t, 0.0), at(t, 1.0)) {
            zeros.push((t, v));
        }
        if let Some(u) = root(at(0.0, t), at(1.0, t)) {
            zeros.push((u, t));
        }
    }
    let distance = |(u, v): (f64, f64)| (u - 0.5).powi(2) + (v - 0.5).powi(2);
    let nearest = crate::least(zeros.iter().map(|zero| distance(*zero)))?;
    Ok(nearest.and_then(|nearest| zeros.into_iter().find(|zero| distance(*zero) == nearest)))
}

/// In every grid cell that the line where a delay table equals `line` (a delay for each slew in
/// seconds) crosses, the point of that line nearest the cell's centre, read bilinearly.
pub fn line_checks(axes: &Axes, arc: usize, table: &Table, line: &dyn Fn(f64) -> f64) -> Result<Vec<Check>> {
    let slews = axes.slew_seconds();
    let mut checks = Vec::new();
    for i in 0..slews.len() - 1 {
        for j in 0..axes.loads.len() - 1 {
            let (low, high) = (line(slews[i]), line(slews[i + 1]));
            let excess = [table.values[i][j] - low, table.values[i + 1][j] - high, table.values[i][j + 1] - low, table.values[i + 1][j + 1] - high];
            let Some((u, v)) = zero_nearest_centre(excess)? else { continue };
            let slew = axes.slews[i] + (u * (axes.slews[i + 1] - axes.slews[i]) as f64).round() as i64;
            let load = axes.loads[j] + (v * (axes.loads[j + 1] - axes.loads[j]) as f64).round() as i64;
            checks.push(Check { point: Point { arc, slew, load }, slew_interval: i, load_interval: j });
        }
    }
    Ok(checks)
}

/// The check points on the ramp-end lines of every delay table at every simulated site: where the
/// output crosses its threshold just as the input ramp starts or ends.
fn ramp_end_checks(setup: &ModeSetup, cell: &Cell, sites: &[Site], result: &CellResult) -> Result<Vec<Check>> {
    let mut checks = BTreeSet::new();
    for site in sites.iter().filter(|site| !site.corner.is_bound()) {
        let measured = &result.measured[&site.key()];
        for (index, arc) in cell.arcs().iter().enumerate() {
            for figure in [Figure::CellRise, Figure::CellFall] {
                let table = table_of(&result.axes, index, figure, measured)?;
                let input_rising = (figure == Figure::CellRise) != arc.negative;
                checks.extend(line_checks(&result.axes, index, &table, &|slew| ramp_ends(setup.kit, slew, input_rising).0)?);
                checks.extend(line_checks(&result.axes, index, &table, &|slew| ramp_ends(setup.kit, slew, input_rising).1)?);
            }
        }
    }
    Ok(checks.into_iter().collect())
}

fn simulate_missing(setup: &ModeSetup, sites: &[Site], simulator: &mut Simulator, result: &mut CellResult, wanted: &BTreeSet<Point>) -> Result<()> {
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

/// Bilinear reading of every table at every check point against ngspice there: each delay and
/// transition within DELAY_MARGIN of its allowance at every corner, and each aged shift within
/// SHIFT_MARGIN_PT inside the domain.
fn check(setup: &ModeSetup, cell: &Cell, sites: &[Site], result: &mut CellResult) -> Result<()> {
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
                for &Check { point: at, slew_interval: i, load_interval: j } in result.checks.iter().filter(|check| check.point.arc == arc) {
                    let (slew, load) = (at.slew, at.load);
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
        result.worst_check.insert(site.key(), (greatest(ratios)?.unwrap_or(0.0), greatest(shifts)?.unwrap_or(0.0)));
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
            "the relative shift at check points of grid cells below this load missed {SHIFT_MARGIN_PT} point once no axis point could be added (worst {:.2} points, {} at {}, {:.1} ps and {:.2} fF)",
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
    fn zero_line_is_met_nearest_the_centre() {
        // excess = u - 0.25 along slew alone
        assert_eq!(zero_nearest_centre([-0.25, 0.75, -0.25, 0.75]).unwrap(), Some((0.25, 0.5)));
        // excess = u + v - 1.2: nearest (0.6, 0.6), found on lines 1/64 apart
        let (u, v) = zero_nearest_centre([-1.2, -0.2, -0.2, 0.8]).unwrap().unwrap();
        assert!((u - 0.6).abs() < 1.0 / 64.0 && (v - 0.6).abs() < 1.0 / 64.0 && (u + v - 1.2).abs() < 1e-12, "{u} {v}");
        // no crossing, or a zero at one corner alone
        assert_eq!(zero_nearest_centre([1.0, 2.0, 3.0, 4.0]).unwrap(), None);
        assert_eq!(zero_nearest_centre([-1.0, -2.0, -3.0, -4.0]).unwrap(), None);
        assert_eq!(zero_nearest_centre([0.0, 2.0, 3.0, 4.0]).unwrap(), None);
        assert!(zero_nearest_centre([-1.0, f64::NAN, 3.0, 4.0]).is_err());
        assert!(zero_nearest_centre([-1.0, f64::INFINITY, 3.0, 4.0]).is_err());
    }

    #[test]
    fn of_two_branches_the_nearer_is_taken_in_either_order() {
        // excess = (u - 0.4)(v - 0.5) - 0.02 has a branch on each side of u = 0.4; the one with u > 0.4
        // lies nearer the centre, about (0.58, 0.61)
        let excess = |u: f64, v: f64| (u - 0.4) * (v - 0.5) - 0.02;
        let corners = [excess(0.0, 0.0), excess(1.0, 0.0), excess(0.0, 1.0), excess(1.0, 1.0)];
        let mirrored = [corners[1], corners[0], corners[3], corners[2]];
        let brute = |g: &dyn Fn(f64, f64) -> f64| {
            let mut best = (f64::MAX, (0.0, 0.0));
            for a in 0..=4096 {
                for b in 0..=4096 {
                    let (u, v) = (a as f64 / 4096.0, b as f64 / 4096.0);
                    if g(u, v).abs() < 2e-4 && (u - 0.5).powi(2) + (v - 0.5).powi(2) < best.0 {
                        best = ((u - 0.5).powi(2) + (v - 0.5).powi(2), (u, v));
                    }
                }
            }
            best.1
        };
        let expected = brute(&excess);
        assert!(expected.0 > 0.4 && expected.1 > 0.5, "{expected:?}");
        let found = zero_nearest_centre(corners).unwrap().unwrap();
        assert!((found.0 - expected.0).abs() < 0.02 && (found.1 - expected.1).abs() < 0.02, "{found:?} {expected:?}");
        let found = zero_nearest_centre(mirrored).unwrap().unwrap();
        assert!((found.0 - (1.0 - expected.0)).abs() < 0.02 && (found.1 - expected.1).abs() < 0.02, "{found:?} {expected:?}");
    }

    #[test]
    fn ramp_end_line_gives_one_check_in_each_cell_it_crosses() {
        // a delay of 100 ps + 1 ps per fF + 0.1 x slew against a line of 5/6 of the slew: it crosses
        // 5/6 s = 100 + L + 0.1 s at s = (100 + L) / 0.7333, which is 138.5 ps at 1.5 fF, in the
        // cell from 100 to 150 ps and 1 to 2 fF, nearly upright there
        let axes = Axes { slews: vec![50_000, 100_000, 150_000, 300_000], loads: vec![1_000, 2_000, 4_000] };
        let table = Table {
            index_1: axes.slew_seconds(),
            index_2: axes.load_farads(),
            values: axes.slew_seconds().iter().map(|slew| axes.load_farads().iter().map(|load| 100e-12 + load * 1e3 + 0.1 * slew).collect()).collect(),
        };
        let checks = line_checks(&axes, 2, &table, &|slew| slew * 5.0 / 6.0).unwrap();
        assert_eq!(checks.iter().map(|check| (check.slew_interval, check.load_interval)).collect::<Vec<_>>(), [(1, 0), (1, 1)]);
        let first = checks[0];
        assert_eq!(first.point.arc, 2);
        let (slew, load) = (first.point.slew as f64 * 1e-15, first.point.load as f64 * 1e-18);
        assert!((slew * 5.0 / 6.0 - table.at(slew, load).unwrap()).abs() < 0.05e-12, "{slew:e} {load:e}");
        assert!((slew - 138.6e-12).abs() < 1.0e-12 && (load - 1.5e-15).abs() < 0.02e-15, "{slew:e} {load:e}");
        // a line of 0.6 of the slew crosses at s = (100 + L) / 0.5, in the last slew interval, and in
        // the last load interval too
        let last = line_checks(&axes, 0, &table, &|slew| slew * 0.6).unwrap();
        assert_eq!(last.iter().map(|check| (check.slew_interval, check.load_interval)).collect::<Vec<_>>(), [(2, 0), (2, 1)]);
        for check in &last {
            let (slew, load) = (check.point.slew as f64 * 1e-15, check.point.load as f64 * 1e-18);
            assert!((slew * 0.6 - table.at(slew, load).unwrap()).abs() < 0.05e-12, "{slew:e} {load:e}");
            assert!(!axes.slews.contains(&check.point.slew) && !axes.loads.contains(&check.point.load), "{check:?}");
        }
        // a line that never meets the table gives none
        assert!(line_checks(&axes, 0, &table, &|slew| -slew).unwrap().is_empty());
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
