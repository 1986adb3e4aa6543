use std::collections::BTreeMap;

use crate::{fail, greatest, Result};

use super::{Axes, Figure, Measured, Point, DELAY_FLOOR_S};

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

pub fn measured_at<'a>(points: &'a BTreeMap<Point, Measured>, arc: usize, slew: i64, load: i64) -> Result<&'a Measured> {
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

#[cfg(test)]
mod tests {
    use super::*;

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
}
