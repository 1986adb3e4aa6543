use std::collections::BTreeMap;

use crate::corners::Bound;
use crate::{fail, greatest, Result};

use super::{Edge, Measured, Point};

pub fn extreme(values: impl IntoIterator<Item = f64>, kind: Bound) -> Result<f64> {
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

#[cfg(test)]
mod tests {
    use super::*;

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
}
