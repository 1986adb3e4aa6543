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
    pub note: Option<String>, // a comment written before the cell group, such as a held variant's levels
    pub area: f64,
    pub leakage: Vec<(String, f64)>, // when, watts
    pub inputs: Vec<InputPin>,
    pub output: String,
    pub function: String,
    pub arcs: Vec<TimingArc>,
    pub max_transition: f64, // the declared domain: seconds on every input
    pub min_capacitance: f64, // farads on the output
    pub max_capacitance: f64,
}

impl LibCell {
    /// The declared domain must lie on the tables, and at max_capacitance every output transition,
    /// at each input slew up to max_transition, must stay within the last slew index, so that a
    /// stage it drives is read inside its table.
    pub fn check_domain(&self) -> Result<()> {
        let name = &self.name;
        if !(self.min_capacitance < self.max_capacitance) || !(self.max_transition > 0.0) {
            fail!("cell {name}: the domain (max_transition {:e}, min_capacitance {:e}, max_capacitance {:e}) is empty", self.max_transition, self.min_capacitance, self.max_capacitance);
        }
        for arc in &self.arcs {
            for (figure, table) in [("cell_rise", &arc.cell_rise), ("cell_fall", &arc.cell_fall), ("rise_transition", &arc.rise_transition), ("fall_transition", &arc.fall_transition)] {
                let (slews, loads) = (&table.index_1, &table.index_2);
                let (Some(first_slew), Some(last_slew), Some(first_load), Some(last_load)) = (slews.first(), slews.last(), loads.first(), loads.last()) else {
                    fail!("cell {name} arc from {}: {figure} has an empty axis", arc.related_pin);
                };
                if self.max_transition > *last_slew || self.max_transition < *first_slew || self.min_capacitance < *first_load || self.max_capacitance > *last_load {
                    fail!("cell {name} arc from {}: the domain reaches past the {figure} table", arc.related_pin);
                }
                if !figure.ends_with("_transition") {
                    continue;
                }
                let inside = slews.iter().copied().filter(|slew| *slew < self.max_transition).chain([self.max_transition]);
                for slew in inside {
                    let transition = table.at(slew, self.max_capacitance)?;
                    if !(transition <= *last_slew) {
                        fail!(
                            "cell {name} arc from {}: the {figure} at max_capacitance {:.2} fF and {:.1} ps input slew is {:.1} ps, past the last slew index of {:.1} ps",
                            arc.related_pin,
                            self.max_capacitance * 1e15,
                            slew * 1e12,
                            transition * 1e12,
                            last_slew * 1e12
                        );
                    }
                }
            }
        }
        Ok(())
    }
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

    // 3 x 3, every entry different: slews 1, 2, 4 and loads 10, 20, 50
    fn by_hand() -> Table {
        Table { index_1: vec![1.0, 2.0, 4.0], index_2: vec![10.0, 20.0, 50.0], values: vec![vec![3.0, 5.0, 11.0], vec![4.0, 7.0, 16.0], vec![8.0, 13.0, 31.0]] }
    }

    #[test]
    fn grid_points_are_exact() {
        let table = by_hand();
        assert_eq!(table.at(2.0, 20.0).unwrap(), 7.0);
        assert_eq!(table.at(4.0, 10.0).unwrap(), 8.0);
        assert_eq!(table.at(4.0, 50.0).unwrap(), 31.0);
    }

    #[test]
    fn off_grid_in_both_axes_and_in_the_last_interval() {
        let table = by_hand();
        // first intervals, slew 1.5 (u = 0.5) and load 12 (v = 0.2):
        // 0.4 * 3 + 0.4 * 4 + 0.1 * 5 + 0.1 * 7 = 4.0
        assert!((table.at(1.5, 12.0).unwrap() - 4.0).abs() < 1e-12);
        // last intervals of both axes, slew 3 (u = 0.5) and load 35 (v = 0.5):
        // (7 + 16 + 13 + 31) / 4 = 16.75
        assert!((table.at(3.0, 35.0).unwrap() - 16.75).abs() < 1e-12);
        // last slew interval, first load interval, slew 3.5 (u = 0.75) and load 15 (v = 0.5):
        // 0.125 * 4 + 0.375 * 8 + 0.125 * 7 + 0.375 * 13 = 9.25
        assert!((table.at(3.5, 15.0).unwrap() - 9.25).abs() < 1e-12);
        // first slew interval, last load interval, slew 1.25 (u = 0.25) and load 44 (v = 0.8):
        // 0.15 * 5 + 0.05 * 7 + 0.6 * 11 + 0.2 * 16 = 10.9
        assert!((table.at(1.25, 44.0).unwrap() - 10.9).abs() < 1e-12);
    }

    #[test]
    fn outside_the_table_is_an_error_on_each_side() {
        let table = by_hand();
        assert!(table.at(0.999, 20.0).is_err());
        assert!(table.at(4.001, 20.0).is_err());
        assert!(table.at(2.0, 9.99).is_err());
        assert!(table.at(2.0, 50.01).is_err());
        assert!(table.at(f64::NAN, 20.0).is_err());
    }

    #[test]
    fn ragged_table_fails() {
        let mut table = by_hand();
        table.values[1].pop();
        assert!(table.at(1.5, 20.0).is_err());
    }

    fn cell(rise_at_heaviest: f64) -> LibCell {
        let grid = |values: Vec<Vec<f64>>| Table { index_1: vec![5e-12, 100e-12, 1.5e-9], index_2: vec![0.5e-15, 10e-15, 150e-15], values };
        let transition = grid(vec![vec![16e-12, 60e-12, rise_at_heaviest], vec![30e-12, 70e-12, rise_at_heaviest], vec![150e-12, 200e-12, rise_at_heaviest + 20e-12]]);
        let arc = TimingArc {
            related_pin: "A".into(),
            when: None,
            negative: true,
            cell_rise: grid(vec![vec![19e-12, 50e-12, 900e-12]; 3]),
            cell_fall: grid(vec![vec![11e-12, 30e-12, 500e-12]; 3]),
            rise_transition: transition.clone(),
            fall_transition: grid(vec![vec![7e-12, 30e-12, 700e-12]; 3]),
            rise_power: grid(vec![vec![0.0; 3]; 3]),
            fall_power: grid(vec![vec![0.0; 3]; 3]),
        };
        LibCell {
            name: "kdd_hvt__inv_1".into(),
            note: None,
            area: 3.7536,
            leakage: vec![],
            inputs: vec![],
            output: "Y".into(),
            function: "!A".into(),
            arcs: vec![arc],
            max_transition: 1.5e-9,
            min_capacitance: 0.5e-15,
            max_capacitance: 150e-15,
        }
    }

    #[test]
    fn transition_at_max_capacitance_past_the_last_slew_index_fails() {
        // at 1.5 ns the transition at 150 fF is the heaviest value plus 20 ps
        assert!(cell(1479e-12).check_domain().is_ok());
        let problem = cell(1481e-12).check_domain().unwrap_err().0;
        assert!(problem.contains("rise_transition") && problem.contains("1501.0 ps"), "{problem}");
        // a max_capacitance between the axis points is read as the table is: at 80 fF and 1.5 ns,
        // 200 + (1800 - 200) * 70 / 140 = 1000 ps
        let mut inside = cell(1780e-12);
        inside.max_capacitance = 80e-15;
        assert!(inside.check_domain().is_ok());
        inside.max_capacitance = 130e-15;
        assert!(inside.check_domain().is_err());
    }

    #[test]
    fn domain_off_the_tables_or_empty_fails() {
        let mut wide = cell(1000e-12);
        wide.max_transition = 1.6e-9;
        assert!(wide.check_domain().is_err());
        let mut empty = cell(1000e-12);
        empty.min_capacitance = empty.max_capacitance;
        assert!(empty.check_domain().is_err());
        let mut light = cell(1000e-12);
        light.min_capacitance = 0.4e-15;
        assert!(light.check_domain().is_err());
    }
}
