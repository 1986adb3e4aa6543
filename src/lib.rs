pub mod bti;
pub mod cells;
pub mod characterise;
pub mod corners;
pub mod flow;
pub mod jobs;
pub mod liberty;
pub mod mission;
pub mod pending;
pub mod report;
pub mod solver;
pub mod spice;
pub mod tables;
pub mod verify;

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        formatter.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

#[macro_export]
macro_rules! fail {
    ($($arg:tt)*) => { return Err($crate::Error(format!($($arg)*))) };
}

pub fn error(text: impl Into<String>) -> Error {
    Error(text.into())
}

/// Largest of a set, refusing NaN, because `f64::max` drops it silently.
pub fn greatest(values: impl IntoIterator<Item = f64>) -> Result<Option<f64>> {
    let mut best: Option<f64> = None;
    for value in values {
        if value.is_nan() {
            fail!("a NaN is among the values whose greatest was asked for");
        }
        best = Some(match best {
            Some(current) if current >= value => current,
            _ => value,
        });
    }
    Ok(best)
}

pub fn least(values: impl IntoIterator<Item = f64>) -> Result<Option<f64>> {
    Ok(greatest(values.into_iter().map(|value| -value))?.map(|value| -value))
}

/// A file's text, where a byte that is not UTF-8 is an error naming its line and column.
pub fn read_text(path: &std::path::Path) -> Result<String> {
    let bytes = std::fs::read(path).map_err(|problem| Error(format!("{}: {}", path.display(), problem)))?;
    utf8_text(path, bytes)
}

/// Bytes as text. A byte that is not UTF-8, or a NUL (as UTF-16 without its byte-order mark gives),
/// is an error naming its line and column.
pub fn utf8_text(path: &std::path::Path, bytes: Vec<u8>) -> Result<String> {
    let text = String::from_utf8(bytes).map_err(|problem| {
        let good = problem.utf8_error().valid_up_to();
        let before = String::from_utf8_lossy(&problem.as_bytes()[..good]);
        let (line, column) = line_and_column(&before, good);
        Error(format!("{}:{line}:{column}: byte 0x{:02x} is not UTF-8 text", path.display(), problem.as_bytes()[good]))
    })?;
    if let Some(at) = text.find('\0') {
        let (line, column) = line_and_column(&text, at);
        fail!("{}:{line}:{column}: byte 0x00 is not text (a UTF-16 file?)", path.display());
    }
    Ok(text)
}

pub fn write_text(path: &std::path::Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|problem| Error(format!("{}: {}", parent.display(), problem)))?;
    }
    std::fs::write(path, text).map_err(|problem| Error(format!("{}: {}", path.display(), problem)))
}

/// 1-based line and column (in characters) of a byte offset.
pub fn line_and_column(text: &str, offset: usize) -> (usize, usize) {
    let mut offset = offset.min(text.len());
    while !text.is_char_boundary(offset) {
        offset -= 1;
    }
    let before = &text[..offset];
    let line = before.matches('\n').count() + 1;
    let start = before.rfind('\n').map_or(0, |newline| newline + 1);
    (line, before[start..].chars().count() + 1)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn greatest_and_least_in_both_orders() {
        assert_eq!(greatest([0.035, 0.0599]).unwrap(), Some(0.0599));
        assert_eq!(greatest([0.0599, 0.035]).unwrap(), Some(0.0599));
        assert_eq!(least([0.035, 0.0599]).unwrap(), Some(0.035));
        assert_eq!(least([0.0599, 0.035]).unwrap(), Some(0.035));
        assert_eq!(greatest(Vec::<f64>::new()).unwrap(), None);
    }

    #[test]
    fn positions_count_lines_and_characters_from_one() {
        let text = "a = 1\nbé = x\n";
        assert_eq!(line_and_column(text, 0), (1, 1));
        assert_eq!(line_and_column(text, 6), (2, 1));
        assert_eq!(line_and_column(text, 11), (2, 5));
        assert_eq!(line_and_column(text, 999), (3, 1));
    }

    #[test]
    fn nan_is_refused_wherever_it_stands() {
        assert!(greatest([0.0, f64::NAN]).is_err());
        assert!(greatest([f64::NAN, 0.0]).is_err());
        assert!(least([1.0, f64::NAN, 2.0]).is_err());
    }
}
