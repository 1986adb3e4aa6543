use std::path::Path;

use crate::mission::Mission;
use crate::{fail, Result};

/// A library taken per table entry from other corners' measurements, with no netlist of its own.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Bound {
    Slowest, // the slowest of the held variants
    Fastest, // the fastest of the held variants and fresh, for hold checks
}

/// One library corner: a state (fresh, or aged by a mission) at one mode's supply and temperature.
/// A static mode holds each input at one level, so the held input vector sets the shifts of every
/// mode of that mission, the static one and the modes after it. Such a mission's held corner is
/// simulated once per held vector of each cell, each vector a variant cell of the held library, and
/// its aged corner and _min corner are bounds taken from the variants.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub mission: Option<String>,
    pub mode: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub static_mode: bool, // the corner's own mode holds every input
    pub split: bool,       // its mission has a static mode, so it is split by held input vector
    pub held: bool,        // the held library, one variant cell per held input vector of every cell
    pub bound: Option<Bound>,
}

impl Corner {
    pub fn is_aged(&self) -> bool {
        self.mission.is_some()
    }

    /// Taken from other corners per table entry, so it has no netlist and is never simulated.
    pub fn is_bound(&self) -> bool {
        self.bound.is_some()
    }

    /// The static corner that a held library or a bound belongs to (aged_hold_nominal).
    pub fn static_name(&self) -> &str {
        let name = self.name.strip_suffix(HELD_SUFFIX).unwrap_or(&self.name);
        name.strip_suffix(FASTEST_SUFFIX).unwrap_or(name)
    }

    /// Whether this corner's measurements enter a bound: its held variants, and fresh for the fastest.
    pub fn enters(&self, bound: &Corner) -> bool {
        match bound.bound {
            Some(Bound::Slowest) => self.held && self.static_name() == bound.static_name(),
            Some(Bound::Fastest) => (self.held && self.static_name() == bound.static_name()) || (!self.is_aged() && self.mode == bound.mode),
            None => false,
        }
    }
}

const FASTEST_SUFFIX: &str = "_min";
const HELD_SUFFIX: &str = "_held";

pub const ALL: [(&str, Option<&str>, &str); 6] = [
    ("fresh_nominal", None, "nominal"),
    ("fresh_safe", None, "safe"),
    ("aged_orbit_nominal", Some("orbit"), "nominal"),
    ("aged_orbit_safe", Some("orbit"), "safe"),
    ("aged_hold_nominal", Some("hold"), "nominal"),
    ("aged_hold_safe", Some("hold"), "safe"),
];

/// The corners that `kilodaydrift run` builds: every corner of the corner table, the held library of
/// each corner that is split by held input vector, and its fastest-of bound.
pub const BUILT: [&str; 10] = [
    "fresh_nominal",
    "fresh_safe",
    "aged_orbit_nominal",
    "aged_orbit_safe",
    "aged_hold_nominal_held",
    "aged_hold_nominal",
    "aged_hold_nominal_min",
    "aged_hold_safe_held",
    "aged_hold_safe",
    "aged_hold_safe_min",
];

pub fn held_name(base: &str) -> String {
    format!("{base}{HELD_SUFFIX}")
}

// JUDGING CONFIGURATIONS

/// The signoff configuration that judges each built corner: in the CI sample, and in a family's
/// release run, where FAMILY stands for the family. A corner that the CI sample does not build has
/// no CI configuration.
const JUDGED_BY: [(&str, Option<&str>, &str); 10] = [
    ("fresh_nominal", Some("ci"), "FAMILY"),
    ("fresh_safe", Some("ci"), "FAMILY"),
    ("aged_orbit_nominal", Some("ci"), "FAMILY"),
    ("aged_orbit_safe", Some("ci"), "FAMILY"),
    ("aged_hold_nominal_held", Some("ci_held"), "FAMILY_held"),
    ("aged_hold_nominal", Some("ci_static"), "FAMILY_static_nominal"),
    ("aged_hold_nominal_min", Some("ci_static"), "FAMILY_static_nominal"),
    ("aged_hold_safe_held", None, "FAMILY_held"),
    ("aged_hold_safe", None, "FAMILY_static_safe"),
    ("aged_hold_safe_min", None, "FAMILY_static_safe"),
];

/// The samples that a characterisation run keys its pending rows by.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sample {
    Ci,      // the fixed CI sample (ci.toml, ci_held.toml, ci_static.toml)
    Release, // a family's configurations (kdd_hvt.toml, kdd_hvt_held.toml, kdd_hvt_static_MODE.toml)
}

/// The configuration that judges a corner's library, which names the pending row of a cell left out of it.
pub fn judged_by(sample: Sample, family: &str, corner: &str) -> Result<String> {
    let Some((_, ci, release)) = JUDGED_BY.iter().find(|(name, _, _)| *name == corner) else {
        fail!("corner {corner} is judged by no signoff configuration");
    };
    match (sample, ci) {
        (Sample::Ci, Some(name)) => Ok(name.to_string()),
        (Sample::Ci, None) => fail!("corner {corner} is not in the CI sample, so no CI configuration judges it"),
        (Sample::Release, _) => Ok(release.replace("FAMILY", family)),
    }
}

/// Reads a corner's supply and temperature from the shipped missions, whose modes must agree.
/// aged_hold_nominal_held is the held library of corner aged_hold_nominal, whose mission has a
/// static mode, and aged_hold_nominal_min is its fastest-of bound.
pub fn corner(root: &Path, name: &str) -> Result<Corner> {
    if let Some((base, state)) = name.rsplit_once(HELD_SUFFIX) {
        if !state.is_empty() && state.chars().all(|digit| digit.is_ascii_digit()) {
            fail!(
                "corner '{name}' is gone: the held input states are now variant cells of one held library, corner {}, and state {state} of kdd_hvt__inv_1 is its cell kdd_hvt__inv_1__held{state} (a variant is named by its held levels in input order)",
                held_name(base)
            );
        }
    }
    let (base, held) = match name.strip_suffix(HELD_SUFFIX) {
        Some(base) => (base, true),
        None => (name, false),
    };
    let (base, fastest) = match base.strip_suffix(FASTEST_SUFFIX) {
        Some(base) if !held => (base, true),
        Some(_) => fail!("corner '{name}' is both a held library and a fastest-of bound"),
        None => (base, false),
    };
    let Some((_, mission, mode)) = ALL.iter().find(|(corner, _, _)| *corner == base) else {
        fail!("no corner is named '{name}'");
    };
    let mut condition: Option<(f64, f64)> = None;
    let (mut static_mode, mut split) = (false, false);
    for source in ["hold", "orbit"] {
        let loaded = Mission::load(&root.join("missions").join(format!("{source}.toml")))?;
        let found = &loaded.modes[loaded.mode(mode)?];
        if Some(source) == *mission {
            static_mode = found.is_static();
            split = loaded.modes.iter().any(|mode| mode.is_static());
        }
        match condition {
            Some((vdd, temp)) if vdd != found.vdd || temp != found.temp => {
                fail!("mode '{mode}' differs between the shipped missions, so corner {name} has no single condition")
            }
            _ => condition = Some((found.vdd, found.temp)),
        }
    }
    if held && !split {
        fail!("corner '{name}' is a held library, and only an aged corner of a mission with a static mode has one");
    }
    if fastest && !split {
        fail!("corner '{name}' is a fastest-of bound, and only an aged corner of a mission with a static mode has one");
    }
    let bound = match (split, held, fastest) {
        (true, false, false) => Some(Bound::Slowest),
        (true, false, true) => Some(Bound::Fastest),
        _ => None,
    };
    let (vdd, temp) = condition.unwrap();
    Ok(Corner { name: name.to_string(), mission: mission.map(str::to_string), mode: mode.to_string(), process: "tt".into(), vdd, temp, static_mode, split, held, bound })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn shipped_corners_read_their_modes() {
        let fresh = corner(root(), "fresh_safe").unwrap();
        assert_eq!((fresh.vdd, fresh.temp, fresh.is_aged()), (1.3, 85.0, false));
        let hold = corner(root(), "aged_hold_nominal").unwrap();
        assert!(hold.bound == Some(Bound::Slowest) && hold.static_mode);
        let held = corner(root(), "aged_hold_nominal_held").unwrap();
        assert_eq!((held.held, held.is_bound(), held.static_name(), held.static_mode), (true, false, "aged_hold_nominal", true));
        let fastest = corner(root(), "aged_hold_nominal_min").unwrap();
        assert_eq!((fastest.bound, fastest.held, fastest.static_name()), (Some(Bound::Fastest), false, "aged_hold_nominal"));
        let orbit = corner(root(), "aged_orbit_nominal").unwrap();
        assert!(!orbit.static_mode && !orbit.split && orbit.bound.is_none());
        // the hold mission's safe mode is AC, and its shifts follow the nominal mode's held variants
        let safe = corner(root(), "aged_hold_safe").unwrap();
        assert!(!safe.static_mode && safe.split && safe.bound == Some(Bound::Slowest));
        let safe_held = corner(root(), "aged_hold_safe_held").unwrap();
        assert_eq!((safe_held.held, safe_held.vdd, safe_held.static_name(), safe_held.static_mode), (true, 1.3, "aged_hold_safe", false));
        assert!(corner(root(), "aged_orbit_safe_held").unwrap_err().0.contains("mission with a static mode"));
        assert!(corner(root(), "aged_orbit_nominal_min").is_err());
        assert!(corner(root(), "fresh_safe_held").is_err());
        for name in BUILT {
            assert_eq!(corner(root(), name).unwrap().name, name);
        }
    }

    #[test]
    fn bounds_take_their_held_variants_and_the_fastest_takes_fresh() {
        let [fresh, safe, held, slowest, fastest] = ["fresh_nominal", "fresh_safe", "aged_hold_nominal_held", "aged_hold_nominal", "aged_hold_nominal_min"].map(|name| corner(root(), name).unwrap());
        assert!(held.enters(&slowest) && held.enters(&fastest));
        assert!(!fresh.enters(&slowest) && fresh.enters(&fastest));
        assert!(!safe.enters(&fastest) && !slowest.enters(&fastest) && !fastest.enters(&slowest));
        assert!(!held.enters(&fresh));
        let [fresh_safe, safe_held, safe_slowest, safe_fastest] = ["fresh_safe", "aged_hold_safe_held", "aged_hold_safe", "aged_hold_safe_min"].map(|name| corner(root(), name).unwrap());
        assert!(safe_held.enters(&safe_slowest) && safe_held.enters(&safe_fastest) && fresh_safe.enters(&safe_fastest));
        assert!(!held.enters(&safe_slowest) && !safe_held.enters(&slowest) && !fresh.enters(&safe_fastest) && !fresh_safe.enters(&safe_slowest));
    }

    #[test]
    fn bad_corner_names_fail() {
        assert!(corner(root(), "nokit_nominal").is_err());
        assert!(corner(root(), "aged_hold_nominal_heldx").is_err());
        assert!(corner(root(), "aged_orbit_nominal_held").is_err());
        assert!(corner(root(), "fresh_nominal_held").is_err());
        assert!(corner(root(), "fresh_nominal_min").is_err());
        assert!(corner(root(), "aged_orbit_nominal_min").is_err());
        assert!(corner(root(), "aged_hold_nominal_min_held").is_err());
        assert!(corner(root(), "aged_hold_nominal_held_min").is_err());
    }

    #[test]
    fn an_old_held_state_name_names_the_held_library() {
        for (old, new) in [("aged_hold_nominal_held0", "aged_hold_nominal_held"), ("aged_hold_safe_held1", "aged_hold_safe_held"), ("aged_hold_nominal_held12", "aged_hold_nominal_held")] {
            let problem = corner(root(), old).unwrap_err().0;
            assert!(problem.contains(&format!("corner '{old}' is gone")) && problem.contains(&format!("corner {new},")), "{problem}");
        }
        assert!(corner(root(), "aged_hold_nominal_held1").unwrap_err().0.contains("kdd_hvt__inv_1__held1"));
    }

    #[test]
    fn each_corner_is_keyed_by_the_configuration_that_judges_it() {
        assert_eq!(judged_by(Sample::Ci, "kdd_hvt", "aged_hold_nominal_held").unwrap(), "ci_held");
        assert_eq!(judged_by(Sample::Ci, "kdd_hvt", "aged_hold_nominal_min").unwrap(), "ci_static");
        assert_eq!(judged_by(Sample::Ci, "kdd_hvt", "aged_hold_nominal").unwrap(), "ci_static");
        assert_eq!(judged_by(Sample::Ci, "kdd_hvt", "aged_orbit_safe").unwrap(), "ci");
        assert_eq!(judged_by(Sample::Release, "kdd_hvt", "aged_hold_safe_held").unwrap(), "kdd_hvt_held");
        assert_eq!(judged_by(Sample::Release, "kdd_hvt", "aged_hold_safe_min").unwrap(), "kdd_hvt_static_safe");
        assert_eq!(judged_by(Sample::Release, "kdd_hvt", "aged_hold_nominal").unwrap(), "kdd_hvt_static_nominal");
        assert_eq!(judged_by(Sample::Release, "kdd_hvt", "fresh_safe").unwrap(), "kdd_hvt");
        assert!(judged_by(Sample::Ci, "kdd_hvt", "aged_hold_safe_held").unwrap_err().0.contains("not in the CI sample"));
        assert!(judged_by(Sample::Release, "kdd_hvt", "aged_hold_nominal_held0").is_err());
        for name in BUILT {
            assert!(judged_by(Sample::Release, "kdd_hvt", name).is_ok(), "{name}");
        }
    }
}
