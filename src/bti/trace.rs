use std::path::{Path, PathBuf};

use crate::mission::{check, check_cycles, check_rate, Mode, MOST_STEPS};
use crate::{fail, read_text, Result};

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
    /// Reads a CSV supply trace whose first record that is neither blank nor a comment names the
    /// columns, in any order. Quoted fields, CRLF line ends and a leading byte-order mark are
    /// taken as spreadsheets write them.
    pub fn load(path: &Path) -> Result<Trace> {
        let text = read_text(path)?;
        let file = path.display();
        let body = text.strip_prefix('\u{feff}').unwrap_or(&text);

        // one record a line, so that every error names its line
        let mut records = Vec::new();
        for (index, raw) in body.lines().enumerate() {
            let line = index + 1;
            if raw.contains('\r') {
                fail!("{file}:{line}: a carriage return stands inside the line, so its line ends are neither LF nor CRLF");
            }
            let trimmed = raw.trim();
            if trimmed.is_empty() || trimmed.starts_with('#') {
                continue;
            }
            if raw.matches('"').count() % 2 == 1 {
                fail!("{file}:{line}: the line holds an odd number of quote marks, so a quoted field runs past its end or a quote stands inside an unquoted field");
            }
            let mut reader = csv::ReaderBuilder::new().has_headers(false).trim(csv::Trim::All).from_reader(raw.as_bytes());
            match reader.records().next() {
                Some(Ok(record)) => records.push((line, record)),
                Some(Err(problem)) => fail!("{file}:{line}: not a readable CSV record: {problem}"),
                None => fail!("{file}:{line}: not a readable CSV record"),
            }
        }
        let mut records = records.into_iter();
        let Some((header_line, header)) = records.next() else {
            fail!("{file}: the trace has no header line");
        };
        let columns: Vec<&str> = header.iter().collect();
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
        for (line, fields) in records {
            if fields.len() != columns.len() {
                fail!("{file}:{line}: {} fields where the header names {} columns", fields.len(), columns.len());
            }
            let field = |name: &str| columns.iter().position(|column| *column == name).map(|index| &fields[index]);
            let number = |name: &str| -> Result<f64> {
                let text = field(name).unwrap_or_default();
                let Ok(value) = text.parse::<f64>() else {
                    fail!("{file}:{line}: {name} = '{text}' is not a number");
                };
                if let Err(rule) = check(name, value) {
                    fail!("{file}:{line}: {name} = {text}: {rule}");
                }
                Ok(value)
            };
            let seconds = number("duration_s")?;
            let vdd = number("vdd")?;
            let temp = number("temp")?;
            let clock_hz = number("clock_hz")?;
            let activity = number("activity")?;
            if let Err(rule) = check_rate(clock_hz, activity) {
                fail!("{file}:{line}: activity = {}: {rule}", field("activity").unwrap_or_default());
            }
            let signal_probability = match field("signal_probability") {
                Some(_) => number("signal_probability")?,
                None => 0.5,
            };
            let clock_gated = match field("static").map(str::to_ascii_lowercase).as_deref() {
                None | Some("false") => false,
                Some("true") => true,
                Some(_) => fail!("{file}:{line}: static = '{}' is neither true nor false", field("static").unwrap_or_default()),
            };
            let name = field("mode").unwrap_or_default().to_string();
            rows.push(Row { line, seconds, mode: Mode { name, vdd, temp, clock_hz, activity, signal_probability, clock_gated } });
            if rows.len() > MOST_STEPS {
                fail!("{file}:{line}: a trace holds at most {MOST_STEPS} rows, because each is summed on its own");
            }
        }
        let Some(last) = rows.last().map(|row| row.line) else {
            fail!("{file}: the trace has no row");
        };

        // counts the engine works in, over the whole trace
        let trace = Trace { path: path.to_path_buf(), rows };
        let total = trace.total_seconds();
        if let Err(rule) = check("seconds", total) {
            fail!("{file}:{last}: the rows add up to {total:e} s: {rule}");
        }
        for row in trace.rows.iter().filter(|row| !row.mode.is_static()) {
            if let Err(rule) = check_cycles(total, row.mode.clock_hz, row.mode.activity) {
                fail!("{file}:{}: the trace's {total:e} s at this row's clock and activity ({:e} Hz, {}): {rule}", row.line, row.mode.clock_hz, row.mode.activity);
            }
        }
        Ok(trace)
    }

    pub fn total_seconds(&self) -> f64 {
        self.rows.iter().map(|row| row.seconds).sum()
    }
}
