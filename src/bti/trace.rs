use std::path::{Path, PathBuf};

use crate::mission::{limit, Mode};
use crate::{fail, read_text, Result};

/// Rows of a measured trace are summed one by one, so their number is limited.
pub const MOST_ROWS: usize = 10_000;

const REQUIRED: [&str; 5] = ["duration_s", "vdd", "temp", "clock_hz", "activity"];
const OPTIONAL: [&str; 3] = ["signal_probability", "static", "mode"];

/// One row of a supply trace: its conditions hold for `seconds`. The mode's name is the row's
/// `mode` column, or empty where the trace has none.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub line: usize,
    pub seconds: f64,
    pub mode: Mode,
}

#[derive(Clone, Debug)]
pub struct Trace {
    pub path: PathBuf,
    pub rows: Vec<Row>,
}

impl Trace {
    /// Reads a CSV supply trace whose first line that is neither blank nor a comment names the
    /// columns, in any order.
    pub fn load(path: &Path) -> Result<Trace> {
        let text = read_text(path)?;
        let file = path.display();
        let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line.trim())).filter(|(_, line)| !line.is_empty() && !line.starts_with('#'));
        let Some((header_line, header)) = lines.next() else {
            fail!("{file}: the trace has no header line");
        };
        let columns: Vec<&str> = header.split(',').map(str::trim).collect();
        for column in &columns {
            if !REQUIRED.contains(column) && !OPTIONAL.contains(column) {
                fail!("{file}:{header_line}: unknown column '{column}'");
            }
            if columns.iter().filter(|other| *other == column).count() > 1 {
                fail!("{file}:{header_line}: column '{column}' is named twice");
            }
        }
        for column in REQUIRED {
            if !columns.contains(&column) {
                fail!("{file}:{header_line}: column '{column}' is missing");
            }
        }

        let mut rows = Vec::new();
        for (line, record) in lines {
            let fields: Vec<&str> = record.split(',').map(str::trim).collect();
            if fields.len() != columns.len() {
                fail!("{file}:{line}: {} fields where the header names {} columns", fields.len(), columns.len());
            }
            let field = |name: &str| columns.iter().position(|column| *column == name).map(|index| fields[index]);
            let number = |name: &str| -> Result<f64> {
                let text = field(name).unwrap_or_default();
                let Ok(value) = text.parse::<f64>() else {
                    fail!("{file}:{line}: {name} = '{text}' is not a number");
                };
                let (ok, rule) = limit(if name == "duration_s" { "seconds" } else { name });
                if !value.is_finite() || !ok(value) {
                    fail!("{file}:{line}: {name} = {value}: {rule}");
                }
                Ok(value)
            };
            let seconds = number("duration_s")?;
            let vdd = number("vdd")?;
            let temp = number("temp")?;
            let clock_hz = number("clock_hz")?;
            let activity = number("activity")?;
            let signal_probability = match field("signal_probability") {
                Some(_) => number("signal_probability")?,
                None => 0.5,
            };
            let clock_gated = match field("static") {
                None | Some("false") => false,
                Some("true") => true,
                Some(other) => fail!("{file}:{line}: static = '{other}' is neither true nor false"),
            };
            let name = field("mode").unwrap_or_default().to_string();
            rows.push(Row { line, seconds, mode: Mode { name, vdd, temp, clock_hz, activity, signal_probability, clock_gated } });
            if rows.len() > MOST_ROWS {
                fail!("{file}:{line}: a trace holds at most {MOST_ROWS} rows, because each is summed on its own");
            }
        }
        if rows.is_empty() {
            fail!("{file}: the trace has no row");
        }
        Ok(Trace { path: path.to_path_buf(), rows })
    }

    pub fn total_seconds(&self) -> f64 {
        self.rows.iter().map(|row| row.seconds).sum()
    }
}
