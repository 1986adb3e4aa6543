pub mod raw;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::{fail, write_text, Result};

/// The same start-up options that signoff gives ngspice, so both simulate alike.
pub const SPICEINIT: &str = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n";

/// Simulator options of every characterisation deck, and of signoff's runs through each
/// configuration's [spice] table. The default reltol of 1e-3 moved a 2.1 ns delay by 0.4 ps when the
/// step was halved, past the 0.1 ps that a delay is claimed to.
pub const OPTIONS: &str = "reltol=1e-5";

pub fn model_library() -> Result<PathBuf> {
    let Ok(root) = std::env::var("PDK_ROOT") else {
        fail!("PDK_ROOT is not set, so the sky130 device models can't be found");
    };
    let path = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !path.is_file() {
        fail!("{}: the sky130 model library is missing", path.display());
    }
    Ok(path)
}

/// Models, temperature and supply for one corner.
pub fn header(process: &str, vdd: f64, temp: f64) -> Result<String> {
    Ok(format!(".lib \"{}\" {process}\n.temp {temp}\n.param vdd={vdd}\n", model_library()?.display()))
}

/// A header that signoff wrote for a bench, included as it stands.
pub fn header_from_file(path: &Path) -> Result<String> {
    if !path.is_file() {
        fail!("{}: the corner header is missing", path.display());
    }
    Ok(format!(".include \"{}\"\n", path.display()))
}

pub struct Outcome {
    pub log: String,
    pub values: BTreeMap<String, f64>,
}

/// Runs one deck in batch ngspice in its own folder. Any error line, a non-zero exit or a crash fails.
pub fn run(folder: &Path, deck: &str) -> Result<Outcome> {
    write_text(&folder.join(".spiceinit"), SPICEINIT)?;
    let deck_path = folder.join("deck.sp");
    write_text(&deck_path, deck)?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .env("SPICE_USERINIT_DIR", folder)
        .output();
    let output = match output {
        Ok(output) => output,
        Err(problem) => fail!("ngspice could not be started: {problem}"),
    };
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log += &String::from_utf8_lossy(&output.stderr);
    write_text(&folder.join("deck.log"), &log)?;
    if !output.status.success() {
        fail!("ngspice exited with {} on {}; see {}", output.status, deck_path.display(), folder.join("deck.log").display());
    }
    if let Some(line) = errors(&log).first() {
        fail!("ngspice reported '{line}' on {}; see {}", deck_path.display(), folder.join("deck.log").display());
    }
    Ok(Outcome { values: values(&log), log })
}

fn is_failed_measure(line: &str) -> bool {
    let lower = line.trim().to_ascii_lowercase();
    lower.starts_with("error: measure") || (lower.starts_with("meas") && lower.ends_with("failed!"))
}

/// Lines that void a run. A failed measure is not among them: it shows as a missing value instead.
pub fn errors(log: &str) -> Vec<String> {
    let markers = ["error", "fatal", "no such command", "unable to open", "undefined parameter", "too few parameters", "too many parameters"];
    log.lines()
        .filter(|line| !is_failed_measure(line))
        .filter(|line| {
            let lower = line.trim().to_ascii_lowercase();
            markers.iter().any(|marker| lower.starts_with(marker))
                || ["timestep too small", "simulation(s) aborted", "is not a valid", "interrupted due to error", "no such command available"].iter().any(|marker| lower.contains(marker))
        })
        .map(|line| line.trim().to_string())
        .collect()
}

pub fn failed_measures(log: &str) -> Vec<String> {
    log.lines()
        .filter(|line| line.trim().to_ascii_lowercase().starts_with("meas") && line.trim().ends_with("failed!"))
        .filter_map(|line| line.split_whitespace().nth(2).map(|name| name.to_ascii_lowercase()))
        .collect()
}

/// Every "name = number" line; a name printed twice keeps its last value.
pub fn values(log: &str) -> BTreeMap<String, f64> {
    let mut found = BTreeMap::new();
    for line in log.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || !name.chars().next().unwrap().is_ascii_alphabetic() {
            continue;
        }
        let Some(word) = rest.split_whitespace().next() else { continue };
        if let Ok(number) = word.parse::<f64>() {
            found.insert(name.to_ascii_lowercase(), number);
        }
    }
    found
}

/// A value that the deck must have printed; its absence names the measure and the deck.
pub fn take(outcome: &Outcome, name: &str, folder: &Path) -> Result<f64> {
    match outcome.values.get(name) {
        Some(value) if value.is_finite() => Ok(*value),
        Some(value) => fail!("measure {name} gave {value} in {}", folder.join("deck.sp").display()),
        None => {
            let failed = failed_measures(&outcome.log).contains(&name.to_string());
            fail!(
                "measure {name} {} in {}; deck and log are kept in {}",
                if failed { "never triggered" } else { "printed no value" },
                folder.join("deck.sp").display(),
                folder.display()
            )
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn values_and_failures_are_read_from_a_log() {
        let log = "good                =  5.000000e-10\n\nError: measure  bad  when(WHEN) : out of interval\n meas tran bad when v(a)=2 rise=1 failed!\n\nx = 3.0000000000e+00\nv1#branch = 4\n";
        let found = values(log);
        assert_eq!(found.get("good"), Some(&5e-10));
        assert_eq!(found.get("x"), Some(&3.0));
        assert!(!found.contains_key("bad"));
        assert_eq!(failed_measures(log), vec!["bad".to_string()]);
        assert!(errors(log).is_empty(), "{:?}", errors(log));
        assert_eq!(errors("Error: unknown subckt: x1\n").len(), 1);
        assert_eq!(errors("bogus: no such command available in ngspice\n").len(), 1);
        assert_eq!(errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n").len(), 1);
    }

    #[test]
    fn every_models_configuration_gives_signoff_the_same_options() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff");
        let mut seen = 0;
        for entry in std::fs::read_dir(&folder).unwrap() {
            let path = entry.unwrap().path();
            if path.extension().and_then(|ext| ext.to_str()) != Some("toml") {
                continue;
            }
            let config: toml::Table = std::fs::read_to_string(&path).unwrap().parse().unwrap();
            if config.get("kind").and_then(|kind| kind.as_str()) != Some("models") {
                continue;
            }
            let options = config.get("spice").and_then(|spice| spice.get("options")).and_then(|options| options.as_str());
            assert_eq!(options, Some(OPTIONS), "{}: [spice] options", path.display());
            seen += 1;
        }
        assert!(seen >= 2, "only {seen} models configurations were read");
    }
}
