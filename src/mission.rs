use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;
use toml::Spanned;

use crate::bti::schedule::MOST_CYCLES;
use crate::bti::trace::Trace;
use crate::bti::{SECONDS_PER_YEAR, TEMP_MAX_C, TEMP_MIN_C};
use crate::{fail, read_text, Result};

#[derive(Clone, Debug, PartialEq)]
pub struct Mode {
    pub name: String,
    pub vdd: f64,
    pub temp: f64,
    pub clock_hz: f64,
    pub activity: f64,
    pub signal_probability: f64,
    pub clock_gated: bool,
}

impl Mode {
    /// A gated clock, a stopped clock or zero activity each hold every net at one value.
    pub fn is_static(&self) -> bool {
        self.clock_gated || self.clock_hz * self.activity == 0.0
    }
}

#[derive(Clone, Debug)]
pub struct Step {
    pub mode: usize,
    pub seconds: f64,
}

#[derive(Clone, Debug)]
pub struct Mission {
    pub name: String,
    pub path: PathBuf,
    pub modes: Vec<Mode>,
    pub pattern: Vec<Step>,
    pub ramp_seconds: f64,
    pub total_seconds: f64,
    pub trace: Option<Trace>, // in place of the pattern, each row named by its mode
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct MissionFile {
    name: String,
    modes: BTreeMap<String, ModeFile>,
    schedule: ScheduleFile,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ModeFile {
    vdd: Spanned<f64>,
    temp: Spanned<f64>,
    clock_hz: Spanned<f64>,
    activity: Spanned<f64>,
    signal_probability: Option<Spanned<f64>>,
    #[serde(rename = "static", default)]
    clock_gated: bool,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ScheduleFile {
    total_seconds: Option<Spanned<f64>>,
    ramp_seconds: Option<Spanned<f64>>,
    step: Option<Vec<StepFile>>,
    trace: Option<Spanned<String>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct StepFile {
    mode: Spanned<String>,
    seconds: Spanned<f64>,
}

// LIMITS

/// The fastest clock a mode, a trace row or the cycle count may name. Faster ones are taken for a
/// unit slip (50e12 Hz written for 50 MHz), which would otherwise end deep in the sums.
pub const MOST_CLOCK_HZ: f64 = 10e9;

/// The highest supply, the reach of the device tables' gate and drain axes.
pub const MOST_VDD: f64 = 2.4;

/// The longest duration, in seconds, that the engine's times resolve to the second: below 2^53,
/// as for its cycle counts.
pub const MOST_SECONDS: f64 = MOST_CYCLES;

/// The most cycles a mission may count at the clock and activity of any of its AC modes, over its
/// whole length: two of the engine's pieces. Past about 2^54 cycles the split pieces' ends round
/// by more than a cycle, and the engine stops with an error or a NaN.
pub const MOST_MISSION_CYCLES: f64 = 2.0 * MOST_CYCLES;

/// Steps of a pattern or rows of a trace; each is summed on its own.
pub const MOST_STEPS: usize = 10_000;

/// Evaluation times of a trace printout; each is a sum over the whole schedule.
pub const MOST_TIMES: usize = 10_000;

/// The rule of a value from a mission, a trace row or a flag, by its key. The rule is the text
/// of the error, and an unknown key has no rule, so it fails.
pub fn check(key: &str, value: f64) -> std::result::Result<f64, String> {
    let (ok, rule): (bool, &str) = match key {
        "vdd" => (value > 0.0 && value <= MOST_VDD, "a supply must lie above 0 and at most 2.4 V"),
        "temp" => ((TEMP_MIN_C..=TEMP_MAX_C).contains(&value), "the temperature must lie within -40 to 125 C"),
        "clock_hz" => ((0.0..=MOST_CLOCK_HZ).contains(&value), "a clock must lie within 0 to 10 GHz (1e10 Hz)"),
        "activity" => ((0.0..=1.0).contains(&value), "activity must lie within 0 to 1"),
        "signal_probability" => ((0.0..=1.0).contains(&value), "a signal probability must lie within 0 to 1"),
        "duty" => ((0.0..=1.0).contains(&value), "a duty must lie within 0 to 1"),
        "seconds" | "total_seconds" | "duration_s" => (value > 0.0 && value <= MOST_SECONDS, "a duration must lie above 0 and at most 8e15 s"),
        "years" => (value > 0.0 && value <= MOST_SECONDS / SECONDS_PER_YEAR, "a mission must last above 0 and at most 8e15 s (2.5e8 years)"),
        _ => return Err(format!("no limit is set for '{key}'")),
    };
    if !value.is_finite() || !ok {
        return Err(rule.to_string());
    }
    Ok(value + 0.0) // -0 reads as 0
}

/// A mode's toggle rate, clock_hz x activity, which is zero for a static mode and must otherwise
/// give a finite AC period.
pub fn check_rate(clock_hz: f64, activity: f64) -> std::result::Result<f64, String> {
    let rate = clock_hz * activity;
    if rate > 0.0 && !(1.0 / rate).is_finite() {
        return Err(format!("clock_hz x activity = {rate:e} toggles a second gives no finite AC period"));
    }
    Ok(rate)
}

/// The cycle count of `seconds` at a clock and activity, refused past the engine's count.
pub fn check_cycles(seconds: f64, clock_hz: f64, activity: f64) -> std::result::Result<f64, String> {
    let cycles = seconds * clock_hz * activity;
    if !(cycles <= MOST_MISSION_CYCLES) {
        return Err(format!("{cycles:e} cycles are more than the {MOST_MISSION_CYCLES:e} that the engine counts in one mission"));
    }
    Ok(cycles)
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

impl Mission {
    pub fn load(path: &Path) -> Result<Mission> {
        let text = read_text(path)?;
        let file = path.display();
        let parsed: MissionFile = match toml::from_str(&text) {
            Ok(parsed) => parsed,
            Err(problem) => {
                let (line, column) = crate::line_and_column(&text, problem.span().map_or(0, |span| span.start));
                fail!("{file}:{line}:{column}: not a readable mission profile: {}", problem.message());
            }
        };
        let at = |value: &Spanned<f64>| format!("{file}:{}", line_of(&text, value.span().start));
        let written = |value: &Spanned<f64>| text.get(value.span()).unwrap_or_default().to_string();
        let limited = |value: &Spanned<f64>, key: &str| -> Result<f64> {
            match check(key, *value.get_ref()) {
                Ok(number) => Ok(number),
                Err(rule) => fail!("{}: {key} = {}: {rule}", at(value), written(value)),
            }
        };

        let mut modes = Vec::new();
        for (name, mode) in &parsed.modes {
            let vdd = limited(&mode.vdd, "vdd")?;
            let temp = limited(&mode.temp, "temp")?;
            let clock_hz = limited(&mode.clock_hz, "clock_hz")?;
            let activity = limited(&mode.activity, "activity")?;
            if let Err(rule) = check_rate(clock_hz, activity) {
                fail!("{}: activity = {}: {rule}", at(&mode.activity), written(&mode.activity));
            }
            let signal_probability = match &mode.signal_probability {
                Some(value) => limited(value, "signal_probability")?,
                None => 0.5,
            };
            modes.push(Mode { name: name.clone(), vdd, temp, clock_hz, activity, signal_probability, clock_gated: mode.clock_gated });
        }
        if modes.len() < 2 {
            fail!("{file}: a mission names two or more modes, and this one names {}", modes.len());
        }

        let schedule = &parsed.schedule;
        if let Some(trace) = &schedule.trace {
            let line = line_of(&text, trace.span().start);
            if schedule.step.is_some() || schedule.total_seconds.is_some() || schedule.ramp_seconds.is_some() {
                fail!("{file}:{line}: a schedule is either a trace or steps with total_seconds and ramp_seconds, never both");
            }
            let folder = path.parent().unwrap_or(Path::new("."));
            let trace = Trace::load(&folder.join(trace.get_ref()))?;
            for row in &trace.rows {
                if row.mode.name.is_empty() {
                    fail!("{}:{}: the row names no mode, and a mission's trace needs a mode column", trace.path.display(), row.line);
                }
                let Some(mode) = modes.iter().find(|mode| mode.name == row.mode.name) else {
                    fail!("{}:{}: mode = '{}' is not a mode of {file}", trace.path.display(), row.line, row.mode.name);
                };
                if mode.is_static() != row.mode.is_static() {
                    fail!("{}:{}: the row is {} and its mode {} is {}", trace.path.display(), row.line, words(row.mode.is_static()), mode.name, words(mode.is_static()));
                }
            }
            let total_seconds = trace.total_seconds();
            return Ok(Mission { name: parsed.name, path: path.to_path_buf(), modes, pattern: Vec::new(), ramp_seconds: 0.0, total_seconds, trace: Some(trace) });
        }

        let mut pattern = Vec::new();
        for step in schedule.step.iter().flatten() {
            let Some(mode) = modes.iter().position(|mode| mode.name == *step.mode.get_ref()) else {
                fail!("{file}:{}: mode = \"{}\" is not a mode of this mission", line_of(&text, step.mode.span().start), step.mode.get_ref());
            };
            let seconds = limited(&step.seconds, "seconds")?;
            pattern.push(Step { mode, seconds });
            if pattern.len() > MOST_STEPS {
                fail!("{}: a pattern holds at most {MOST_STEPS} steps, because each is summed on its own", at(&step.seconds));
            }
        }
        if pattern.is_empty() {
            fail!("{file}: the schedule has neither a step nor a trace");
        }
        let (Some(ramp), Some(total)) = (&schedule.ramp_seconds, &schedule.total_seconds) else {
            fail!("{file}: a schedule of steps needs total_seconds and ramp_seconds");
        };
        let ramp_seconds = *ramp.get_ref();
        if !(ramp_seconds >= 0.0) || !ramp_seconds.is_finite() {
            fail!("{}: ramp_seconds = {}: a ramp must be a finite time of 0 or more", at(ramp), written(ramp));
        }
        let shortest = pattern.iter().map(|step| step.seconds).fold(f64::INFINITY, f64::min);
        if !(ramp_seconds < shortest) {
            fail!("{}: ramp_seconds = {}: a ramp must end inside the shortest step, of {shortest} s", at(ramp), written(ramp));
        }
        let total_seconds = limited(total, "total_seconds")?;

        // counts the engine works in: cycles from the start of the mission, and repetitions
        let scheduled = |index: usize| pattern.iter().any(|step| step.mode == index);
        for mode in modes.iter().enumerate().filter(|(index, mode)| scheduled(*index) && !mode.is_static()).map(|(_, mode)| mode) {
            if let Err(rule) = check_cycles(total_seconds, mode.clock_hz, mode.activity) {
                fail!("{}: total_seconds = {} at the clock and activity of mode {} ({:e} Hz, {}): {rule}", at(total), written(total), mode.name, mode.clock_hz, mode.activity);
            }
        }
        let mission = Mission { name: parsed.name, path: path.to_path_buf(), modes, pattern, ramp_seconds, total_seconds, trace: None };
        let period = mission.pattern_seconds();
        let repetitions = total_seconds / period;
        if repetitions > MOST_CYCLES {
            fail!("{}: total_seconds = {} repeats the pattern of {period:e} s {repetitions:e} times, more than the {MOST_CYCLES:e} that the engine counts", at(total), written(total));
        }
        Ok(mission)
    }

    pub fn mode(&self, name: &str) -> Result<usize> {
        match self.modes.iter().position(|mode| mode.name == name) {
            Some(index) => Ok(index),
            None => fail!("{}: mission {} has no mode '{name}'", self.path.display(), self.name),
        }
    }

    pub fn pattern_seconds(&self) -> f64 {
        self.pattern.iter().map(|step| step.seconds).sum()
    }

    /// Whole repetitions of the pattern, and the seconds of the cut one after them.
    pub fn repetitions(&self) -> (usize, f64) {
        let period = self.pattern_seconds();
        let whole = (self.total_seconds / period).floor();
        let rest = self.total_seconds - whole * period;
        // a sliver after whole repetitions rounds away, but a mission shorter than its pattern is all sliver
        (whole as usize, if whole > 0.0 && rest < 1e-9 * period { 0.0 } else { rest })
    }
}

fn words(static_rule: bool) -> &'static str {
    if static_rule {
        "static"
    } else {
        "AC"
    }
}
