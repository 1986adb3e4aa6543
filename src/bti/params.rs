use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;
use sha2::{Digest, Sha256};
use toml::Spanned;

use crate::{fail, Result};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mechanism {
    pub a: f64,     // V/s^n
    pub gamma: f64, // 1/V
    pub ea: f64,    // eV
    pub n: f64,
}

#[derive(Clone, Debug)]
pub struct Params {
    pub path: PathBuf,
    pub status: String,
    pub basis: String,
    pub sha256: String,
    pub nbti: Mechanism,
    pub pbti: Mechanism,
}

impl Params {
    pub fn load(path: &Path) -> Result<Params> {
        let bytes = match std::fs::read(path) {
            Ok(bytes) => bytes,
            Err(problem) => fail!("{}: can't read the BTI parameter file: {}", path.display(), problem),
        };
        let sha256 = Sha256::digest(&bytes).iter().map(|byte| format!("{byte:02x}")).collect::<String>();
        let text = crate::utf8_text(path, bytes)?;
        let table: toml::Table = match text.parse() {
            Ok(table) => table,
            Err(problem) => {
                let (line, column) = crate::line_and_column(&text, problem.span().map_or(0, |span| span.start));
                fail!("{}:{line}:{column}: not a readable TOML file: {}", path.display(), problem.message());
            }
        };
        let file = path.display();

        for key in table.keys() {
            if !["status", "basis", "nbti", "pbti"].contains(&key.as_str()) {
                fail!("{file}: unknown key '{key}'");
            }
        }
        let status = string(&table, "status", &file.to_string())?;
        if status != "assumed" {
            fail!("{file}: key 'status' is \"{status}\", and only \"assumed\" is accepted because the kit ships no ageing data");
        }
        let basis = string(&table, "basis", &file.to_string())?;
        if basis.trim().is_empty() {
            fail!("{file}: key 'basis' is empty");
        }
        let places: Places = toml::from_str(&text).unwrap_or_default();
        let nbti = mechanism(&table, "nbti", &places.at(&text, &file.to_string(), &places.nbti))?;
        let pbti = mechanism(&table, "pbti", &places.at(&text, &file.to_string(), &places.pbti))?;
        Ok(Params { path: path.to_path_buf(), status, basis, sha256, nbti, pbti })
    }

    /// The line that every report and Liberty comment carries.
    pub fn provenance(&self) -> String {
        let file = self.path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
        format!("BTI parameters {file} ({}), status {}, sha256 {}", self.basis, self.status, self.sha256)
    }
}

fn string(table: &toml::Table, key: &str, file: &str) -> Result<String> {
    match table.get(key) {
        Some(toml::Value::String(text)) => Ok(text.clone()),
        Some(other) => fail!("{file}: key '{key}' has value {other}, which is not a string"),
        None => fail!("{file}: key '{key}' is missing"),
    }
}

/// Where each key of the two mechanism tables stands, for the errors. It is empty where the file
/// is not two tables of keys, and that error then names the key alone.
#[derive(Deserialize, Default)]
struct Places {
    #[serde(default)]
    nbti: BTreeMap<String, Spanned<toml::Value>>,
    #[serde(default)]
    pbti: BTreeMap<String, Spanned<toml::Value>>,
}

impl Places {
    /// The file and, where the key stands in it, its line.
    fn at<'a>(&self, text: &'a str, file: &'a str, keys: &'a BTreeMap<String, Spanned<toml::Value>>) -> impl Fn(&str) -> String + 'a {
        move |key: &str| match keys.get(key) {
            Some(value) => format!("{file}:{}", crate::line_and_column(text, value.span().start).0),
            None => file.to_string(),
        }
    }
}

fn mechanism(table: &toml::Table, name: &str, at: &dyn Fn(&str) -> String) -> Result<Mechanism> {
    let file = at("");
    let section = match table.get(name) {
        Some(toml::Value::Table(section)) => section,
        Some(other) => fail!("{file}: key '{name}' has value {other}, which is not a table"),
        None => fail!("{file}: table [{name}] is missing"),
    };
    for key in section.keys() {
        if !["a", "gamma", "ea", "n"].contains(&key.as_str()) {
            fail!("{}: unknown key '{name}.{key}'", at(key));
        }
    }
    let number = |key: &str| -> Result<f64> {
        let value = match section.get(key) {
            Some(toml::Value::Float(value)) => *value,
            Some(toml::Value::Integer(value)) => *value as f64,
            Some(other) => fail!("{}: key '{name}.{key}' has value {other}, which is not a number", at(key)),
            None => fail!("{file}: key '{name}.{key}' is missing"),
        };
        if !value.is_finite() {
            fail!("{}: key '{name}.{key}' has value {value}, which is not finite", at(key));
        }
        Ok(value)
    };
    let found = Mechanism { a: number("a")?, gamma: number("gamma")?, ea: number("ea")?, n: number("n")? };
    if !(found.n > 0.0 && found.n < 1.0) {
        fail!("{}: key '{name}.n' has value {}, outside 0 < n < 1", at("n"), found.n);
    }
    if !(found.a > 0.0) {
        fail!("{}: key '{name}.a' has value {}, and it must be above 0", at("a"), found.a);
    }
    if !(found.ea >= 0.0) {
        fail!("{}: key '{name}.ea' has value {}, and it must be 0 or more", at("ea"), found.ea);
    }
    if !(found.gamma >= 0.0) {
        fail!("{}: key '{name}.gamma' has value {}, and it must be 0 or more", at("gamma"), found.gamma);
    }
    Ok(found)
}
