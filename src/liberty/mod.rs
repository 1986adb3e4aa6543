pub mod characterise;
pub mod kit;
pub mod reader;
pub mod writer;

use crate::{fail, Result};

/// An NLDM table over input slew (index_1, seconds) and output load (index_2, farads), in SI units.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>, // [slew][load]
}

fn interval(axis: &[f64], value: f64, name: &str) -> Result<(usize, f64)> {
    if axis.len() < 2 || axis.windows(2).any(|pair| !(pair[1] > pair[0])) {
        fail!("the {name} axis is not rising with two or more points");
    }
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    if !(value >= first && value <= last) {
        fail!("{name} {value:e} lies outside the table, {first:e} to {last:e}; nothing is extrapolated");
    }
    let index = axis.windows(2).position(|pair| value <= pair[1]).unwrap();
    Ok((index, (value - axis[index]) / (axis[index + 1] - axis[index])))
}

impl Table {
    /// Bilinear in the index values, as OpenSTA reads a table; outside the table is an error.
    pub fn at(&self, slew: f64, load: f64) -> Result<f64> {
        if self.values.len() != self.index_1.len() || self.values.iter().any(|row| row.len() != self.index_2.len()) {
            fail!("the table's values do not match its {} x {} axes", self.index_1.len(), self.index_2.len());
        }
        let (i, u) = interval(&self.index_1, slew, "input slew")?;
        let (j, v) = interval(&self.index_2, load, "output load")?;
        let corner = |di: usize, dj: usize| self.values[i + di][j + dj];
        Ok((1.0 - u) * (1.0 - v) * corner(0, 0) + u * (1.0 - v) * corner(1, 0) + (1.0 - u) * v * corner(0, 1) + u * v * corner(1, 1))
    }
}

#[derive(Clone, Debug)]
pub struct TimingArc {
    pub related_pin: String,
    pub when: Option<String>,
    pub negative: bool,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub rise_power: Table, // joules
    pub fall_power: Table,
}

#[derive(Clone, Debug)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

#[derive(Clone, Debug)]
pub struct LibCell {
    pub name: String,
    pub area: f64,
    pub leakage: Vec<(String, f64)>, // when, watts
    pub inputs: Vec<InputPin>,
    pub output: String,
    pub function: String,
    pub arcs: Vec<TimingArc>,
}

#[derive(Clone, Debug)]
pub struct Library {
    pub name: String,
    pub comment: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub cells: Vec<LibCell>,
}

#[cfg(test)]
mod tests {
    use super::*;

    fn skewed() -> Table {
        // corners all differ: f = 1 + 2x + 3y + 5xy + x^2 on x = [1, 2, 4], y = [10, 30]
        let xs = vec![1.0, 2.0, 4.0];
        let ys = vec![10.0, 30.0];
        let values = xs.iter().map(|x| ys.iter().map(|y| 1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y + x * x).collect()).collect();
        Table { index_1: xs, index_2: ys, values }
    }

    #[test]
    fn grid_points_are_exact() {
        let table = skewed();
        assert_eq!(table.at(2.0, 30.0).unwrap(), table.values[1][1]);
        assert_eq!(table.at(4.0, 10.0).unwrap(), table.values[2][0]);
    }

    #[test]
    fn off_grid_in_both_axes_and_in_the_last_interval() {
        let table = skewed();
        // in the last interval of x, [2, 4], at x = 3 and y = 25 (u = 0.5, v = 0.75)
        let corners = [table.values[1][0], table.values[2][0], table.values[1][1], table.values[2][1]];
        let expected = 0.5 * 0.25 * corners[0] + 0.5 * 0.25 * corners[1] + 0.5 * 0.75 * corners[2] + 0.5 * 0.75 * corners[3];
        assert!((table.at(3.0, 25.0).unwrap() - expected).abs() < 1e-12);
        // hand value: corners 37, 87 at y = 10 and 137, 247... computed from f directly
        let f = |x: f64, y: f64| 1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y + x * x;
        let by_hand = 0.5 * 0.25 * f(2.0, 10.0) + 0.5 * 0.25 * f(4.0, 10.0) + 0.5 * 0.75 * f(2.0, 30.0) + 0.5 * 0.75 * f(4.0, 30.0);
        assert!((table.at(3.0, 25.0).unwrap() - by_hand).abs() < 1e-12);
        // first interval, off grid in both axes: bilinear is exact on the bilinear part, off by the x^2 term
        let at = table.at(1.5, 20.0).unwrap();
        assert!((at - (f(1.5, 20.0) + 0.25)).abs() < 1e-12, "{at}");
    }

    #[test]
    fn outside_the_table_is_an_error_on_each_side() {
        let table = skewed();
        assert!(table.at(0.999, 20.0).is_err());
        assert!(table.at(4.001, 20.0).is_err());
        assert!(table.at(2.0, 9.99).is_err());
        assert!(table.at(2.0, 30.01).is_err());
        assert!(table.at(f64::NAN, 20.0).is_err());
    }

    #[test]
    fn ragged_table_fails() {
        let mut table = skewed();
        table.values[1].pop();
        assert!(table.at(1.5, 20.0).is_err());
    }
}
