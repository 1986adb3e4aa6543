use std::ops::{Add, Div, Mul, Neg, Sub};

/// A value with its derivatives along the four table axes, carried through the interpolation so
/// that the gradient is that of the interpolant itself.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Dual {
    pub value: f64,
    pub slope: [f64; 4],
}

impl Dual {
    pub const fn constant(value: f64) -> Dual {
        Dual { value, slope: [0.0; 4] }
    }

    pub fn variable(value: f64, axis: usize) -> Dual {
        let mut slope = [0.0; 4];
        slope[axis] = 1.0;
        Dual { value, slope }
    }

    fn scaled(self, factor: f64) -> Dual {
        Dual { value: self.value * factor, slope: self.slope.map(|slope| slope * factor) }
    }
}

impl Add for Dual {
    type Output = Dual;
    fn add(self, other: Dual) -> Dual {
        Dual { value: self.value + other.value, slope: std::array::from_fn(|axis| self.slope[axis] + other.slope[axis]) }
    }
}

impl Sub for Dual {
    type Output = Dual;
    fn sub(self, other: Dual) -> Dual {
        self + (-other)
    }
}

impl Neg for Dual {
    type Output = Dual;
    fn neg(self) -> Dual {
        self.scaled(-1.0)
    }
}

impl Mul for Dual {
    type Output = Dual;
    fn mul(self, other: Dual) -> Dual {
        Dual { value: self.value * other.value, slope: std::array::from_fn(|axis| self.slope[axis] * other.value + self.value * other.slope[axis]) }
    }
}

impl Div for Dual {
    type Output = Dual;
    fn div(self, other: Dual) -> Dual {
        let value = self.value / other.value;
        Dual { value, slope: std::array::from_fn(|axis| (self.slope[axis] - value * other.slope[axis]) / other.value) }
    }
}

impl Mul<f64> for Dual {
    type Output = Dual;
    fn mul(self, factor: f64) -> Dual {
        self.scaled(factor)
    }
}

/// Where a coordinate falls on an axis: the interval's first node and the coordinate itself.
/// The last node belongs to the last interval.
pub fn interval(axis: &[f64], x: f64) -> Option<usize> {
    let last = axis.len().checked_sub(1)?;
    if axis.len() < 2 || !(x >= axis[0] && x <= axis[last]) {
        return None;
    }
    let above = axis.partition_point(|node| *node <= x);
    Some(above.saturating_sub(1).min(last - 1))
}

/// The nodes whose values the cubic on interval `index` needs: one either side of the interval
/// where they exist, and the third node of a two-interval end.
pub fn stencil(count: usize, index: usize) -> std::ops::Range<usize> {
    let first = index.saturating_sub(1);
    let end = (index + 3).min(count);
    first..end
}

// SLOPES (Fritsch and Butland, with the shape-keeping end rule)
fn interior_slope(h0: f64, h1: f64, d0: Dual, d1: Dual) -> Dual {
    if d0.value * d1.value <= 0.0 {
        return Dual::constant(0.0);
    }
    let w0 = 2.0 * h1 + h0;
    let w1 = h1 + 2.0 * h0;
    let harmonic = Dual::constant(w0 + w1) / (Dual::constant(w0) / d0 + Dual::constant(w1) / d1);
    harmonic
}

fn end_slope(h0: f64, h1: f64, d0: Dual, d1: Dual) -> Dual {
    let slope = (d0 * (2.0 * h0 + h1) - d1 * h0) * (1.0 / (h0 + h1));
    if slope.value * d0.value <= 0.0 {
        Dual::constant(0.0)
    } else if d0.value * d1.value <= 0.0 && slope.value.abs() > 3.0 * d0.value.abs() {
        d0 * 3.0
    } else {
        slope
    }
}

/// Node slopes at both ends of interval `index` from the values at `nodes` (the stencil's).
pub fn slopes(axis: &[f64], nodes: std::ops::Range<usize>, values: &[Dual], index: usize) -> (Dual, Dual) {
    let count = axis.len();
    let at = |node: usize| values[node - nodes.start];
    let secant = |node: usize| (at(node + 1) - at(node)) * (1.0 / (axis[node + 1] - axis[node]));
    let step = |node: usize| axis[node + 1] - axis[node];
    let slope_at = |node: usize| -> Dual {
        if count == 2 {
            secant(0)
        } else if node == 0 {
            end_slope(step(0), step(1), secant(0), secant(1))
        } else if node == count - 1 {
            end_slope(step(count - 2), step(count - 3), secant(count - 2), secant(count - 3))
        } else {
            interior_slope(step(node - 1), step(node), secant(node - 1), secant(node))
        }
    };
    (slope_at(index), slope_at(index + 1))
}

/// Monotone cubic Hermite value on interval `index` at `x`, from the stencil's values.
pub fn cubic(axis: &[f64], nodes: std::ops::Range<usize>, values: &[Dual], index: usize, x: Dual) -> Dual {
    let (m0, m1) = slopes(axis, nodes.clone(), values, index);
    let h = axis[index + 1] - axis[index];
    let t = (x - Dual::constant(axis[index])) * (1.0 / h);
    let t2 = t * t;
    let t3 = t2 * t;
    let one = Dual::constant(1.0);
    let h00 = t3 * 2.0 - t2 * 3.0 + one;
    let h10 = t3 - t2 * 2.0 + t;
    let h01 = t2 * 3.0 - t3 * 2.0;
    let h11 = t3 - t2;
    let y0 = values[index - nodes.start];
    let y1 = values[index + 1 - nodes.start];
    h00 * y0 + h10 * m0 * h + h01 * y1 + h11 * m1 * h
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn intervals_put_the_last_node_in_the_last_interval_and_refuse_the_outside() {
        let axis = [0.0, 1.0, 2.0, 4.0];
        assert_eq!(interval(&axis, 0.0), Some(0));
        assert_eq!(interval(&axis, 1.0), Some(1));
        assert_eq!(interval(&axis, 3.9), Some(2));
        assert_eq!(interval(&axis, 4.0), Some(2));
        assert_eq!(interval(&axis, 4.0 + 1e-12), None);
        assert_eq!(interval(&axis, -1e-12), None);
        assert_eq!(interval(&axis, f64::NAN), None);
        assert_eq!(interval(&[1.0], 1.0), None);
    }

    #[test]
    fn stencils_reach_one_node_either_side_where_it_exists() {
        assert_eq!(stencil(4, 0), 0..3);
        assert_eq!(stencil(4, 1), 0..4);
        assert_eq!(stencil(4, 2), 1..4);
        assert_eq!(stencil(2, 0), 0..2);
    }

    #[test]
    fn a_two_node_axis_interpolates_linearly() {
        let axis = [0.0, 2.0];
        let values = [Dual::constant(1.0), Dual::constant(5.0)];
        let at = cubic(&axis, 0..2, &values, 0, Dual::variable(0.5, 0));
        assert!((at.value - 2.0).abs() < 1e-12);
        assert!((at.slope[0] - 2.0).abs() < 1e-12);
    }
}
