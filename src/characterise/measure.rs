use std::collections::BTreeMap;

use crate::cells::Arc;
use crate::liberty::kit::KitHeader;
use crate::spice;
use crate::{fail, Result};

use super::deck::{EDGES, START_S};

const SETTLED_FRACTION: f64 = 0.01;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Point {
    pub arc: usize,
    pub slew: i64, // fs
    pub load: i64, // aF
}

/// Measured on one output edge at one point.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Edge {
    pub delay: f64,
    pub transition: f64,
    pub input_charge: f64, // coulombs drawn from the input source, magnitude
    pub energy: f64,       // joules from the supply, less leakage and what it put into the load
}

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Measured {
    pub rise: Edge, // output rising
    pub fall: Edge,
    pub input_rising_charge: f64,
    pub input_falling_charge: f64,
}

/// Whether an output ended its window within 1% of the supply of its rail.
pub fn is_settled(volts: f64, rail: f64, vdd: f64) -> bool {
    (volts - rail).abs() <= SETTLED_FRACTION * vdd
}

/// A value that one batch must have printed. Its absence says whether the measure never triggered.
pub fn take(output: &str, values: &BTreeMap<String, f64>, name: &str) -> Result<f64> {
    match values.get(name) {
        Some(value) if value.is_finite() => Ok(*value),
        Some(value) => fail!("measure {name} gave {value}"),
        None if spice::failed_measures(output).contains(&name.to_string()) => fail!("measure {name} never triggered"),
        None => fail!("measure {name} printed no value"),
    }
}

/// The leakage of input state `index` in watts; a negative leakage fails.
pub fn leakage(output: &str, index: usize) -> Result<f64> {
    let watts = take(output, &spice::values(output), &format!("lk{index}"))?;
    if watts < 0.0 {
        fail!("leakage in state {index} is negative ({watts:e} W)");
    }
    Ok(watts)
}

/// Every figure of one point from the output of its batch. `leakage` is by input state. Each edge's
/// internal energy is the supply's, less the charge it put into the load up to the final output
/// (on a rising output), and less the leakage of the state it ends in over the transient.
pub fn point(output: &str, arc: &Arc, load: f64, vdd: f64, kit: &KitHeader, leakage: &[f64]) -> Result<Measured> {
    let values = spice::values(output);
    let mut found = Measured::default();
    for (edge, input_rising) in EDGES {
        let output_rising = input_rising != arc.negative;
        let name = format!("e{edge}");
        let mut state_after = (input_rising as usize) << arc.input;
        for (pin, high) in &arc.side {
            state_after |= (*high as usize) << pin;
        }
        let Some(state_leakage) = leakage.get(state_after) else {
            fail!("no leakage was measured in input state {state_after}");
        };
        let delay = take(output, &values, &format!("{name}d"))?;
        let transition = take(output, &values, &format!("{name}t"))? / kit.slew_derate_from_library;
        let settled = take(output, &values, &format!("{name}s"))?;
        let end = take(output, &values, &format!("{name}e"))?;
        let rail = if output_rising { vdd } else { 0.0 };
        if !is_settled(settled, rail, vdd) {
            fail!("the output is at {settled:.4} V, not settled to {rail} V, at the end of edge {edge}");
        }
        let supplied = -take(output, &values, &format!("{name}p"))? * vdd;
        let load_energy = if output_rising { load * vdd * settled } else { 0.0 };
        let result = Edge {
            delay,
            transition,
            input_charge: take(output, &values, &format!("{name}q"))?.abs(),
            energy: supplied - load_energy - state_leakage * (end - START_S),
        };
        if !(result.transition > 0.0) {
            fail!("edge {edge} has transition {:e} s", result.transition);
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
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    const OUTPUT: &str = "ngspice 12 -> meas tran e1d trig v(a)\ne1d                 =  4.000000e-11 targ=  6.000000e-11 trig=  2.000000e-11\n\
e1t = 5.0e-11\ne1q = -2.0e-15\ne1p = -1.0e-14\ne1e = 1.01e-9\ne1s = 1.0e-3\n\
e2d = 3.0e-11\ne2t = 4.0e-11\ne2q = 1.5e-15\ne2p = -4.0e-14\ne2e = 2.01e-9\ne2s = 1.799\n";

    #[test]
    fn an_inverter_point_reads_each_edge_the_right_way_round() {
        let kit = KitHeader::nearest("tt", 1.8, 85.0).unwrap();
        let arc = Arc { input: 0, side: vec![], negative: true };
        // leakage 1 nW with the input low (state 0) and 2 nW with it high
        let found = point(OUTPUT, &arc, 10e-15, 1.8, &kit, &[1e-9, 2e-9]).unwrap();
        assert_eq!(found.fall.delay, 4e-11);
        assert_eq!(found.rise.delay, 3e-11);
        assert_eq!(found.input_rising_charge, 2e-15);
        assert_eq!(found.input_falling_charge, 1.5e-15);
        // the rise ends in state 0: 4e-14 C x 1.8 V, less 10 fF x 1.8 V x 1.799 V put into the load,
        // less 1 nW for the 2 ns from 10 ps to its end
        assert!((found.rise.energy - (7.2e-14 - 3.2382e-14 - 2e-18)).abs() < 1e-22, "{}", found.rise.energy);
        // the fall ends in state 1: 1e-14 C x 1.8 V less 2 nW for 1 ns
        assert!((found.fall.energy - (1.8e-14 - 2e-18)).abs() < 1e-22, "{}", found.fall.energy);
    }

    #[test]
    fn a_missing_or_unsettled_figure_fails_with_its_name() {
        let kit = KitHeader::nearest("tt", 1.8, 85.0).unwrap();
        let arc = Arc { input: 0, side: vec![], negative: true };
        let stuck = OUTPUT.replace("e2d = 3.0e-11\n", " meas tran e2d when v(y)=0.9 rise=1 failed!\n");
        assert!(point(&stuck, &arc, 10e-15, 1.8, &kit, &[1e-9, 2e-9]).unwrap_err().0.contains("measure e2d never triggered"));
        let silent = OUTPUT.replace("e1t = 5.0e-11\n", "");
        assert!(point(&silent, &arc, 10e-15, 1.8, &kit, &[1e-9, 2e-9]).unwrap_err().0.contains("measure e1t printed no value"));
        let unsettled = OUTPUT.replace("e2s = 1.799", "e2s = 1.7");
        assert!(point(&unsettled, &arc, 10e-15, 1.8, &kit, &[1e-9, 2e-9]).unwrap_err().0.contains("not settled to 1.8 V"));
        assert!(point(OUTPUT, &arc, 10e-15, 1.8, &kit, &[1e-9]).unwrap_err().0.contains("input state 1"));
        assert!(leakage("lk0 = -1e-12\n", 0).is_err());
        assert!(leakage("lk0 = garbled\n", 0).unwrap_err().0.contains("printed no value"));
        assert_eq!(leakage("lk3 = 2.5e-12\n", 3).unwrap(), 2.5e-12);
    }

    #[test]
    fn settling_just_past_one_percent_fails() {
        assert!(is_settled(0.0179, 0.0, 1.8));
        assert!(!is_settled(0.0181, 0.0, 1.8));
        assert!(is_settled(1.7821, 1.8, 1.8));
        assert!(!is_settled(1.7819, 1.8, 1.8));
        assert!(!is_settled(f64::NAN, 1.8, 1.8));
    }
}
