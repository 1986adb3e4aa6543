use std::io::{BufRead, BufReader};
use std::path::{Path, PathBuf};

use crate::{fail, Result};

/// What the Liberty header takes from the kit: units and thresholds, nothing else.
#[derive(Clone, Debug, PartialEq)]
pub struct KitHeader {
    pub source: PathBuf,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub time_scale: f64,        // seconds per unit
    pub capacitance_scale: f64, // farads per unit
    pub voltage_scale: f64,
    pub leakage_scale: f64, // watts per unit
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub default_max_transition: Option<f64>, // seconds; only set beside our own domain in reports
}

pub const THRESHOLD_KEYS: [&str; 9] = [
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
];

fn kit_folder() -> Result<PathBuf> {
    let Ok(root) = std::env::var("PDK_ROOT") else {
        fail!("PDK_ROOT is not set, so the sky130_fd_sc_hd Liberty files can't be found");
    };
    Ok(Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib"))
}

/// A kit corner name such as tt_100C_1v80, read as process, temperature and voltage.
pub fn parse_corner(name: &str) -> Option<(String, f64, f64)> {
    let mut parts = name.split('_');
    let process = parts.next()?.to_string();
    let temp = parts.next()?.strip_suffix('C')?;
    let temp: f64 = match temp.strip_prefix('n') {
        Some(rest) => -rest.parse::<f64>().ok()?,
        None => temp.parse().ok()?,
    };
    let volts = parts.next()?.replace('v', ".").parse().ok()?;
    if parts.next().is_some() {
        return None;
    }
    Some((process, temp, volts))
}

/// The kit corner nearest to a supply and temperature: a tenth of a volt weighs as 50 C, and a
/// process other than tt adds half a step.
pub fn nearest_corner(process: &str, vdd: f64, temp: f64) -> Result<PathBuf> {
    let folder = kit_folder()?;
    let entries = match std::fs::read_dir(&folder) {
        Ok(entries) => entries,
        Err(problem) => fail!("{}: {}", folder.display(), problem),
    };
    let mut best: Option<(f64, PathBuf)> = None;
    for entry in entries.flatten() {
        let file = entry.file_name().to_string_lossy().into_owned();
        let Some(corner) = file.strip_prefix("sky130_fd_sc_hd__").and_then(|rest| rest.strip_suffix(".lib")) else { continue };
        let Some((kit_process, kit_temp, kit_vdd)) = parse_corner(corner) else { continue };
        let distance = (kit_vdd - vdd).abs() / 0.1 + (kit_temp - temp).abs() / 50.0 + if kit_process == process { 0.0 } else { 0.5 };
        if best.as_ref().map_or(true, |(least, path)| distance < *least || (distance == *least && entry.path() < *path)) {
            best = Some((distance, entry.path()));
        }
    }
    match best {
        Some((_, path)) => Ok(path),
        None => fail!("{}: no sky130_fd_sc_hd Liberty file", folder.display()),
    }
}

fn unit_scale(text: &str, unit: &str, key: &str, path: &Path) -> Result<f64> {
    let trimmed = text.trim();
    let Some(prefix_end) = trimmed.find(|c: char| c.is_ascii_alphabetic()) else {
        fail!("{}: {key} '{text}' has no unit", path.display());
    };
    let (number, name) = trimmed.split_at(prefix_end);
    let number: f64 = if number.is_empty() { 1.0 } else {
        match number.parse() {
            Ok(number) => number,
            Err(_) => fail!("{}: {key} '{text}' is not a number and a unit", path.display()),
        }
    };
    let lower = name.to_ascii_lowercase();
    let Some(prefix) = lower.strip_suffix(unit) else {
        fail!("{}: {key} '{text}' is not in {unit}", path.display());
    };
    let factor = match prefix {
        "" => 1.0,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => fail!("{}: {key} '{text}' has an unknown prefix", path.display()),
    };
    Ok(number * factor)
}

impl KitHeader {
    pub fn nearest(process: &str, vdd: f64, temp: f64) -> Result<KitHeader> {
        KitHeader::read(&nearest_corner(process, vdd, temp)?)
    }

    /// Reads the library-level attributes before the first cell group.
    pub fn read(path: &Path) -> Result<KitHeader> {
        let file = match std::fs::File::open(path) {
            Ok(file) => file,
            Err(problem) => fail!("{}: can't read the kit Liberty file: {}", path.display(), problem),
        };
        let mut attributes = std::collections::BTreeMap::new();
        for line in BufReader::new(file).lines() {
            let line = match line {
                Ok(line) => line,
                Err(problem) => fail!("{}: {}", path.display(), problem),
            };
            let trimmed = line.trim();
            if trimmed.starts_with("cell ") || trimmed.starts_with("cell(") {
                break;
            }
            if let Some(rest) = trimmed.strip_prefix("capacitive_load_unit") {
                attributes.insert("capacitive_load_unit".to_string(), rest.trim().trim_end_matches(';').to_string());
            } else if let Some((key, value)) = trimmed.split_once(':') {
                attributes.insert(key.trim().to_string(), value.trim().trim_end_matches(';').trim().trim_matches('"').to_string());
            }
        }
        let get = |key: &str| -> Result<String> {
            match attributes.get(key) {
                Some(value) => Ok(value.clone()),
                None => fail!("{}: attribute {key} is missing from the library header", path.display()),
            }
        };
        let number = |key: &str| -> Result<f64> {
            let text = get(key)?;
            match text.parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => fail!("{}: attribute {key} has value '{text}', which is not a number", path.display()),
            }
        };

        let load = get("capacitive_load_unit")?;
        let inner = load.trim().trim_start_matches('(').trim_end_matches(')');
        let Some((value, unit)) = inner.split_once(',') else {
            fail!("{}: attribute capacitive_load_unit has value '{load}', which is not (number, unit)", path.display());
        };
        let Ok(value) = value.trim().parse::<f64>() else {
            fail!("{}: attribute capacitive_load_unit has value '{load}', which is not (number, unit)", path.display());
        };
        let unit = unit.trim().trim_matches('"').to_string();
        let capacitance_scale = value * unit_scale(&unit, "f", "capacitive_load_unit", path)?;

        let time_unit = get("time_unit")?;
        let voltage_unit = get("voltage_unit")?;
        let leakage_power_unit = get("leakage_power_unit")?;
        let current_unit = get("current_unit")?;
        let pulling_resistance_unit = get("pulling_resistance_unit")?;
        unit_scale(&current_unit, "a", "current_unit", path)?;
        unit_scale(&pulling_resistance_unit, "ohm", "pulling_resistance_unit", path)?;
        let mut header = KitHeader {
            source: path.to_path_buf(),
            time_scale: unit_scale(&time_unit, "s", "time_unit", path)?,
            voltage_scale: unit_scale(&voltage_unit, "v", "voltage_unit", path)?,
            leakage_scale: unit_scale(&leakage_power_unit, "w", "leakage_power_unit", path)?,
            capacitance_scale,
            time_unit,
            voltage_unit,
            current_unit,
            leakage_power_unit,
            pulling_resistance_unit,
            capacitive_load_unit: (value, unit),
            input_threshold_pct_rise: number(THRESHOLD_KEYS[0])?,
            input_threshold_pct_fall: number(THRESHOLD_KEYS[1])?,
            output_threshold_pct_rise: number(THRESHOLD_KEYS[2])?,
            output_threshold_pct_fall: number(THRESHOLD_KEYS[3])?,
            slew_lower_threshold_pct_rise: number(THRESHOLD_KEYS[4])?,
            slew_upper_threshold_pct_rise: number(THRESHOLD_KEYS[5])?,
            slew_lower_threshold_pct_fall: number(THRESHOLD_KEYS[6])?,
            slew_upper_threshold_pct_fall: number(THRESHOLD_KEYS[7])?,
            slew_derate_from_library: number(THRESHOLD_KEYS[8])?,
            default_max_transition: None,
        };
        if attributes.contains_key("default_max_transition") {
            header.default_max_transition = Some(number("default_max_transition")? * header.time_scale);
        }
        if header.voltage_scale != 1.0 {
            fail!("{}: voltage_unit {} is not 1V, which the writer assumes", path.display(), header.voltage_unit);
        }
        let percents = [
            header.input_threshold_pct_rise,
            header.input_threshold_pct_fall,
            header.output_threshold_pct_rise,
            header.output_threshold_pct_fall,
            header.slew_lower_threshold_pct_rise,
            header.slew_upper_threshold_pct_rise,
            header.slew_lower_threshold_pct_fall,
            header.slew_upper_threshold_pct_fall,
        ];
        if percents.iter().any(|pct| !(0.0..=100.0).contains(pct))
            || header.slew_lower_threshold_pct_rise >= header.slew_upper_threshold_pct_rise
            || header.slew_lower_threshold_pct_fall >= header.slew_upper_threshold_pct_fall
            || !(header.slew_derate_from_library > 0.0)
        {
            fail!("{}: the thresholds or the slew derate are out of order", path.display());
        }
        Ok(header)
    }

    /// Full swing time of a straight input ramp whose library slew is `slew`.
    pub fn ramp(&self, slew: f64, rising: bool) -> f64 {
        let (lower, upper) = if rising {
            (self.slew_lower_threshold_pct_rise, self.slew_upper_threshold_pct_rise)
        } else {
            (self.slew_lower_threshold_pct_fall, self.slew_upper_threshold_pct_fall)
        };
        slew * self.slew_derate_from_library / ((upper - lower) / 100.0)
    }
}
