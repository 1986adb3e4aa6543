use std::path::Path;

use crate::mission::Mission;
use crate::{fail, Result};

/// One library corner: a state (fresh, or aged by a mission) at one mode's supply and temperature.
/// A static mode holds each input at one level, so its aged corner is the envelope of one corner
/// per held input state, and only those are simulated.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub mission: Option<String>,
    pub mode: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub static_mode: bool,
    pub held: Option<usize>, // the held input state, by the cell's state index
}

impl Corner {
    pub fn is_aged(&self) -> bool {
        self.mission.is_some()
    }

    /// Aged in a static mode with no held state of its own: its library is the slowest of the held states.
    pub fn is_envelope(&self) -> bool {
        self.is_aged() && self.static_mode && self.held.is_none()
    }

    pub fn base_name(&self) -> &str {
        self.name.split("_held").next().unwrap_or(&self.name)
    }
}

pub const ALL: [(&str, Option<&str>, &str); 6] = [
    ("fresh_nominal", None, "nominal"),
    ("fresh_safe", None, "safe"),
    ("aged_orbit_nominal", Some("orbit"), "nominal"),
    ("aged_orbit_safe", Some("orbit"), "safe"),
    ("aged_hold_nominal", Some("hold"), "nominal"),
    ("aged_hold_safe", Some("hold"), "safe"),
];

/// Corners built so far. The orbit corners and aged_hold_safe need the AC sums of the engine.
pub const BUILT: [&str; 3] = ["fresh_nominal", "fresh_safe", "aged_hold_nominal"];

pub fn held_name(base: &str, state: usize) -> String {
    format!("{base}_held{state}")
}

/// Reads a corner's supply and temperature from the shipped missions, whose modes must agree.
/// A name such as aged_hold_nominal_held1 is that static corner with input state 1 held.
pub fn corner(root: &Path, name: &str) -> Result<Corner> {
    let (base, held) = match name.split_once("_held") {
        Some((base, state)) => match state.parse::<usize>() {
            Ok(state) => (base, Some(state)),
            Err(_) => fail!("corner '{name}' names no held state number"),
        },
        None => (name, None),
    };
    let Some((_, mission, mode)) = ALL.iter().find(|(corner, _, _)| *corner == base) else {
        fail!("no corner is named '{name}'");
    };
    let mut condition: Option<(f64, f64)> = None;
    let mut static_mode = false;
    for source in ["hold", "orbit"] {
        let loaded = Mission::load(&root.join("missions").join(format!("{source}.toml")))?;
        let found = &loaded.modes[loaded.mode(mode)?];
        if Some(source) == *mission {
            static_mode = found.is_static();
        }
        match condition {
            Some((vdd, temp)) if vdd != found.vdd || temp != found.temp => {
                fail!("mode '{mode}' differs between the shipped missions, so corner {name} has no single condition")
            }
            _ => condition = Some((found.vdd, found.temp)),
        }
    }
    if held.is_some() && !static_mode {
        fail!("corner '{name}' holds an input state, and only an aged corner of a static mode has held states");
    }
    let (vdd, temp) = condition.unwrap();
    Ok(Corner { name: name.to_string(), mission: mission.map(str::to_string), mode: mode.to_string(), process: "tt".into(), vdd, temp, static_mode, held })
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
        assert!(hold.is_envelope() && hold.static_mode);
        let held = corner(root(), "aged_hold_nominal_held1").unwrap();
        assert_eq!((held.held, held.is_envelope(), held.base_name()), (Some(1), false, "aged_hold_nominal"));
        assert!(!corner(root(), "aged_orbit_nominal").unwrap().static_mode);
    }

    #[test]
    fn bad_corner_names_fail() {
        assert!(corner(root(), "nokit_nominal").is_err());
        assert!(corner(root(), "aged_hold_nominal_heldx").is_err());
        assert!(corner(root(), "aged_orbit_nominal_held0").is_err());
        assert!(corner(root(), "fresh_nominal_held0").is_err());
    }
}
