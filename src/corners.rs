use std::path::Path;

use crate::mission::Mission;
use crate::{fail, Result};

/// A library taken per table entry from other corners' measurements, with no netlist of its own.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Bound {
    Slowest, // the slowest of the held states
    Fastest, // the fastest of the held states and fresh, for hold checks
}

/// One library corner: a state (fresh, or aged by a mission) at one mode's supply and temperature.
/// A static mode holds each input at one level, so the held input state sets the shifts of every
/// mode of that mission, the static one and the modes after it. Only the held-state corners of
/// such a mission are simulated, and each of its aged corners and _min corners is a bound taken
/// from them.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub mission: Option<String>,
    pub mode: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub static_mode: bool,   // the corner's own mode holds every input
    pub split: bool,         // its mission has a static mode, so it is split by held input state
    pub held: Option<usize>, // the input state held in the mission's static modes, by the cell's state index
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

    /// The static corner that a held state or a bound belongs to (aged_hold_nominal).
    pub fn static_name(&self) -> &str {
        let name = self.name.split("_held").next().unwrap_or(&self.name);
        name.strip_suffix(FASTEST_SUFFIX).unwrap_or(name)
    }

    /// Whether this corner's measurements enter a bound: its held states, and fresh for the fastest.
    pub fn enters(&self, bound: &Corner) -> bool {
        match bound.bound {
            Some(Bound::Slowest) => self.held.is_some() && self.static_name() == bound.static_name(),
            Some(Bound::Fastest) => (self.held.is_some() && self.static_name() == bound.static_name()) || (!self.is_aged() && self.mode == bound.mode),
            None => false,
        }
    }
}

const FASTEST_SUFFIX: &str = "_min";

pub const ALL: [(&str, Option<&str>, &str); 6] = [
    ("fresh_nominal", None, "nominal"),
    ("fresh_safe", None, "safe"),
    ("aged_orbit_nominal", Some("orbit"), "nominal"),
    ("aged_orbit_safe", Some("orbit"), "safe"),
    ("aged_hold_nominal", Some("hold"), "nominal"),
    ("aged_hold_safe", Some("hold"), "safe"),
];

/// The corners that `kilodaydrift run` builds: every corner of the corner table, and the fastest-of
/// bound of each corner that is split by held state.
pub const BUILT: [&str; 8] = ["fresh_nominal", "fresh_safe", "aged_orbit_nominal", "aged_orbit_safe", "aged_hold_nominal", "aged_hold_nominal_min", "aged_hold_safe", "aged_hold_safe_min"];

pub fn held_name(base: &str, state: usize) -> String {
    format!("{base}_held{state}")
}

/// Reads a corner's supply and temperature from the shipped missions, whose modes must agree.
/// A name such as aged_hold_nominal_held1 is that corner with input state 1 held in the mission's
/// static modes, and aged_hold_nominal_min is its fastest-of bound.
pub fn corner(root: &Path, name: &str) -> Result<Corner> {
    let (base, held) = match name.split_once("_held") {
        Some((base, state)) => match state.parse::<usize>() {
            Ok(state) => (base, Some(state)),
            Err(_) => fail!("corner '{name}' names no held state number"),
        },
        None => (name, None),
    };
    let (base, fastest) = match base.strip_suffix(FASTEST_SUFFIX) {
        Some(base) if held.is_none() => (base, true),
        Some(_) => fail!("corner '{name}' is both a held state and a fastest-of bound"),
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
    if held.is_some() && !split {
        fail!("corner '{name}' holds an input state, and only an aged corner of a mission with a static mode has held states");
    }
    if fastest && !split {
        fail!("corner '{name}' is a fastest-of bound, and only an aged corner of a mission with a static mode has one");
    }
    let bound = match (split, held, fastest) {
        (true, None, false) => Some(Bound::Slowest),
        (true, None, true) => Some(Bound::Fastest),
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
        let held = corner(root(), "aged_hold_nominal_held1").unwrap();
        assert_eq!((held.held, held.is_bound(), held.static_name()), (Some(1), false, "aged_hold_nominal"));
        let fastest = corner(root(), "aged_hold_nominal_min").unwrap();
        assert_eq!((fastest.bound, fastest.held, fastest.static_name()), (Some(Bound::Fastest), None, "aged_hold_nominal"));
        let orbit = corner(root(), "aged_orbit_nominal").unwrap();
        assert!(!orbit.static_mode && !orbit.split && orbit.bound.is_none());
        // the hold mission's safe mode is AC, and its shifts follow the nominal mode's held state
        let safe = corner(root(), "aged_hold_safe").unwrap();
        assert!(!safe.static_mode && safe.split && safe.bound == Some(Bound::Slowest));
        let safe_held = corner(root(), "aged_hold_safe_held0").unwrap();
        assert_eq!((safe_held.held, safe_held.vdd, safe_held.static_name()), (Some(0), 1.3, "aged_hold_safe"));
        assert!(corner(root(), "aged_orbit_safe_held0").unwrap_err().0.contains("mission with a static mode"));
        assert!(corner(root(), "aged_orbit_nominal_min").is_err());
        assert!(corner(root(), "fresh_safe_held1").is_err());
    }

    #[test]
    fn bounds_take_their_held_states_and_the_fastest_takes_fresh() {
        let [fresh, safe, held, slowest, fastest] = ["fresh_nominal", "fresh_safe", "aged_hold_nominal_held0", "aged_hold_nominal", "aged_hold_nominal_min"].map(|name| corner(root(), name).unwrap());
        assert!(held.enters(&slowest) && held.enters(&fastest));
        assert!(!fresh.enters(&slowest) && fresh.enters(&fastest));
        assert!(!safe.enters(&fastest) && !slowest.enters(&fastest) && !fastest.enters(&slowest));
        assert!(!held.enters(&fresh));
        let [fresh_safe, safe_held, safe_slowest, safe_fastest] = ["fresh_safe", "aged_hold_safe_held1", "aged_hold_safe", "aged_hold_safe_min"].map(|name| corner(root(), name).unwrap());
        assert!(safe_held.enters(&safe_slowest) && safe_held.enters(&safe_fastest) && fresh_safe.enters(&safe_fastest));
        assert!(!held.enters(&safe_slowest) && !safe_held.enters(&slowest) && !fresh.enters(&safe_fastest) && !fresh_safe.enters(&safe_slowest));
    }

    #[test]
    fn bad_corner_names_fail() {
        assert!(corner(root(), "nokit_nominal").is_err());
        assert!(corner(root(), "aged_hold_nominal_heldx").is_err());
        assert!(corner(root(), "aged_orbit_nominal_held0").is_err());
        assert!(corner(root(), "fresh_nominal_held0").is_err());
        assert!(corner(root(), "fresh_nominal_min").is_err());
        assert!(corner(root(), "aged_orbit_nominal_min").is_err());
        assert!(corner(root(), "aged_hold_nominal_min_held0").is_err());
        assert!(corner(root(), "aged_hold_nominal_held0_min").is_err());
    }
}
