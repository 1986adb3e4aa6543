use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;
use toml::Spanned;

use crate::bti::trace::Trace;
use crate::bti::{TEMP_MAX_C, TEMP_MIN_C};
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

/// The rule of a mode or step value, shared by mission files and trace rows.
pub fn limit(key: &str) -> (fn(f64) -> bool, &'static str) {
    match key {
        "vdd" => (|value| value > 0.0, "a supply must be positive"),
        "temp" => (|value| (TEMP_MIN_C..=TEMP_MAX_C).contains(&value), "the temperature must lie within -40 to 125 C"),
        "clock_hz" => (|value| value >= 0.0, "a clock can't be negative"),
        "activity" => (|value| (0.0..=1.0).contains(&value), "activity must lie within 0 to 1"),
        "signal_probability" => (|value| (0.0..=1.0).contains(&value), "a signal probability must lie within 0 to 1"),
        _ => (|value| value > 0.0, "a duration must be above zero"),
    }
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
        let check = |value: &Spanned<f64>, key: &str, ok: bool, rule: &str| -> Result<f64> {
            let number = *value.get_ref();
            if !ok || !number.is_finite() {
                fail!("{file}:{}: {key} = {number}: {rule}", line_of(&text, value.span().start));
            }
            Ok(number)
        };

        let mut modes = Vec::new();
        for (name, mode) in &parsed.modes {
            let limited = |value: &Spanned<f64>, key: &str| {
                let (ok, rule) = limit(key);
                check(value, key, ok(*value.get_ref()), rule)
            };
            let vdd = limited(&mode.vdd, "vdd")?;
            let temp = limited(&mode.temp, "temp")?;
            let clock_hz = limited(&mode.clock_hz, "clock_hz")?;
            let activity = limited(&mode.activity, "activity")?;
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
            let (ok, rule) = limit("seconds");
            let seconds = check(&step.seconds, "seconds", ok(*step.seconds.get_ref()), rule)?;
            pattern.push(Step { mode, seconds });
        }
        if pattern.is_empty() {
            fail!("{file}: the schedule has neither a step nor a trace");
        }
        let (Some(ramp), Some(total)) = (&schedule.ramp_seconds, &schedule.total_seconds) else {
            fail!("{file}: a schedule of steps needs total_seconds and ramp_seconds");
        };
        let ramp_seconds = check(ramp, "ramp_seconds", *ramp.get_ref() >= 0.0, "a ramp can't be negative")?;
        let shortest = pattern.iter().map(|step| step.seconds).fold(f64::INFINITY, f64::min);
        check(ramp, "ramp_seconds", ramp_seconds < shortest, &format!("a ramp must end inside the shortest step, of {shortest} s"))?;
        let total_seconds = check(total, "total_seconds", *total.get_ref() > 0.0, "a duration must be above zero")?;
        Ok(Mission { name: parsed.name, path: path.to_path_buf(), modes, pattern, ramp_seconds, total_seconds, trace: None })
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
        (whole as usize, if rest < 1e-9 * period { 0.0 } else { rest })
    }
}

fn words(static_rule: bool) -> &'static str {
    if static_rule {
        "static"
    } else {
        "AC"
    }
}
