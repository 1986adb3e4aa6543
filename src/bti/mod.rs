pub mod params;
pub mod report;
pub mod schedule;
pub mod stress;
pub mod sums;
pub mod trace;

pub use params::{Mechanism, Params};

use crate::{fail, Result};

pub const BOLTZMANN_EV_PER_K: f64 = 8.617333e-5;
pub const SECONDS_PER_YEAR: f64 = 365.0 * 86400.0;
pub const TEMP_MIN_C: f64 = -40.0;
pub const TEMP_MAX_C: f64 = 125.0;

/// Shifts above this stop a device from switching in some cells, so they are refused rather than simulated.
pub const SHIFT_MAX_V: f64 = 0.35;

/// A shift that a netlist or a testbench may carry: finite, 0 or more and at most SHIFT_MAX_V, so
/// that a fault which inflates it stops with this error rather than with a device that never
/// switches. `what` names the device.
pub fn check_shift(volts: f64, what: &str) -> Result<()> {
    if !(volts.is_finite() && volts >= 0.0) {
        fail!("{what} has shift {volts} V, which is not a finite value of 0 or more");
    }
    if volts > SHIFT_MAX_V {
        fail!("{what} has shift {:.1} mV, above the {:.0} mV that every cell can still switch with", volts * 1e3, SHIFT_MAX_V * 1e3);
    }
    Ok(())
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Kind {
    Nfet,
    Pfet,
}

impl Kind {
    pub fn mechanism(self, params: &Params) -> &Mechanism {
        match self {
            Kind::Nfet => &params.pbti,
            Kind::Pfet => &params.nbti,
        }
    }

    pub fn mechanism_name(self) -> &'static str {
        match self {
            Kind::Nfet => "PBTI",
            Kind::Pfet => "NBTI",
        }
    }
}

pub fn check_condition(vdd: f64, temp_c: f64) -> Result<()> {
    if !(vdd > 0.0) || !vdd.is_finite() {
        fail!("supply {vdd} V: a supply must be positive");
    }
    if !(TEMP_MIN_C..=TEMP_MAX_C).contains(&temp_c) {
        fail!("temperature {temp_c} C lies outside {TEMP_MIN_C} to {TEMP_MAX_C} C");
    }
    Ok(())
}

/// K = A exp(gamma V - Ea / kT), the prefactor of every form of the model.
pub fn prefactor(mechanism: &Mechanism, vdd: f64, temp_c: f64) -> Result<f64> {
    check_condition(vdd, temp_c)?;
    let kelvin = temp_c + 273.15;
    let k = mechanism.a * (mechanism.gamma * vdd - mechanism.ea / (BOLTZMANN_EV_PER_K * kelvin)).exp();
    if !k.is_finite() {
        fail!("the prefactor at {vdd} V and {temp_c} C is not finite");
    }
    Ok(k)
}

/// DC stress for t seconds, the paper's equation (1).
pub fn dc_shift(mechanism: &Mechanism, vdd: f64, temp_c: f64, seconds: f64) -> Result<f64> {
    if !(seconds >= 0.0) {
        fail!("a stress time of {seconds} s is negative");
    }
    Ok(prefactor(mechanism, vdd, temp_c)? * seconds.powf(mechanism.n))
}

#[cfg(test)]
mod tests {
    use super::schedule::{At, Instant, Piece, Schedule, Stress};
    use super::*;

    fn defaults() -> (Mechanism, Mechanism) {
        (
            Mechanism { a: 2.62e-5, gamma: 4.0, ea: 0.10, n: 0.20 },
            Mechanism { a: 2.87e-5, gamma: 3.5, ea: 0.08, n: 0.18 },
        )
    }

    #[test]
    fn dc_shift_matches_hand_calculation() {
        // 5 years at 1.80 V and 85 C: exp(7.2) = 1339.43, 0.10 eV / kT = 3.24018 at 358.15 K,
        // (1.5768e8 s)^0.2 = 43.620, so NBTI = 2.62e-5 * 1339.43 * 0.039148 * 43.620 = 59.93 mV.
        let (nbti, pbti) = defaults();
        let five_years = 5.0 * SECONDS_PER_YEAR;
        let nbti_shift = dc_shift(&nbti, 1.8, 85.0, five_years).unwrap();
        assert!((nbti_shift - 0.05993).abs() < 0.0001, "NBTI {nbti_shift}");
        let pbti_shift = dc_shift(&pbti, 1.8, 85.0, five_years).unwrap();
        assert!((pbti_shift - 0.0350).abs() < 0.0001, "PBTI {pbti_shift}");
    }

    #[test]
    fn one_pulse_relaxes_by_equation_two() {
        let (nbti, _) = defaults();
        let k = prefactor(&nbti, 1.8, 85.0).unwrap();
        let piece = |start: f64, end: f64, k: f64, stress: Stress| Piece { start, end, k, stress, mode: 0, ramp: false, phase: 0.0, label: String::new() };
        let written = Schedule { first: vec![piece(0.0, 100.0, k, Stress::Dc), piece(100.0, 400.0, 0.0, Stress::Relaxed)], pattern: vec![], period: 400.0, repetitions: 1, tail: vec![] };
        let shift = |piece: usize, seconds: f64| written.shift(nbti.n, &Instant { repetition: 0, piece, at: At::Seconds(seconds) }, true).unwrap();
        let during = shift(0, 50.0);
        assert!((during - k * 50f64.powf(0.2)).abs() < 1e-15);
        let after = shift(1, 200.0);
        assert!((after - k * (300f64.powf(0.2) - 200f64.powf(0.2))).abs() < 1e-15);
        assert!(after < shift(0, 100.0));
    }

    #[test]
    fn shifts_just_past_each_limit_fail() {
        assert!(check_shift(0.0, "xmp0").is_ok());
        assert!(check_shift(SHIFT_MAX_V, "xmp0").is_ok());
        let above = check_shift(SHIFT_MAX_V + 1e-6, "kdd_hvt__inv_1 xmp0").unwrap_err().0;
        assert!(above.contains("kdd_hvt__inv_1 xmp0") && above.contains("above the 350 mV"), "{above}");
        assert!(check_shift(-1e-9, "xmp0").is_err());
        assert!(check_shift(f64::NAN, "xmp0").is_err());
        assert!(check_shift(f64::INFINITY, "xmp0").is_err());
    }

    #[test]
    fn conditions_just_past_each_limit_fail() {
        let (nbti, _) = defaults();
        assert!(prefactor(&nbti, 1.8, 125.0).is_ok());
        assert!(prefactor(&nbti, 1.8, 125.001).is_err());
        assert!(prefactor(&nbti, 1.8, -40.0).is_ok());
        assert!(prefactor(&nbti, 1.8, -40.001).is_err());
        assert!(prefactor(&nbti, 1e-9, 25.0).is_ok());
        assert!(prefactor(&nbti, 0.0, 25.0).is_err());
        assert!(prefactor(&nbti, -1e-9, 25.0).is_err());
        assert!(prefactor(&nbti, f64::NAN, 25.0).is_err());
    }
}
