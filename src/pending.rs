use std::collections::BTreeMap;
use std::path::Path;

use crate::{fail, line_and_column, read_text, Result};

const KDD_CLASSES: [&str; 7] = ["engine", "cell", "family", "corner", "part", "fault", "tool"];
const FIXED_GATES: [&str; 2] = ["arcs", "reference"];

/// A signoff configuration as the pending list sees it.
#[derive(Clone, Debug, PartialEq)]
pub struct Config {
    pub name: String,
    pub specs: Vec<String>,
}

// CONFIGURATIONS

pub fn read_config(path: &Path) -> Result<Config> {
    let text = read_text(path)?;
    let file = path.display();
    let table = match text.parse::<toml::Table>() {
        Ok(table) => table,
        Err(problem) => match problem.span() {
            Some(span) => {
                let (line, column) = line_and_column(&text, span.start);
                fail!("{file}:{line}:{column}: not a readable TOML file: {}", problem.message());
            }
            None => fail!("{file}: not a readable TOML file: {}", problem.message()),
        },
    };

    let name = match table.get("name") {
        Some(toml::Value::String(name)) => name.clone(),
        Some(other) => fail!("{file}: key 'name' has value {other}, which is not a string"),
        None => match path.file_stem() {
            Some(stem) => stem.to_string_lossy().into_owned(),
            None => fail!("{file}: the configuration has no name key and no file stem"),
        },
    };

    let mut specs = Vec::new();
    let rows = match table.get("spec") {
        Some(toml::Value::Array(rows)) => rows.as_slice(),
        Some(other) => fail!("{file}: key 'spec' has value {other}, which is not an array of [[spec]] tables"),
        None => &[],
    };
    for (index, row) in rows.iter().enumerate() {
        let number = index + 1;
        let toml::Value::Table(row) = row else {
            fail!("{file}: [[spec]] entry {number} is not a table");
        };
        match row.get("name") {
            Some(toml::Value::String(spec)) if !spec.trim().is_empty() => specs.push(spec.clone()),
            Some(other) => fail!("{file}: [[spec]] entry {number} has name {other}, which is not a non-empty string"),
            None => fail!("{file}: [[spec]] entry {number} has no name"),
        }
    }
    Ok(Config { name, specs })
}

// PENDING LIST

pub fn check(root: &Path) -> Result<Vec<String>> {
    let folder = root.join("signoff");
    let pending_path = folder.join("pending");
    let pending = read_text(&pending_path)?;

    let entries = match std::fs::read_dir(&folder) {
        Ok(entries) => entries,
        Err(problem) => fail!("{}: {}", folder.display(), problem),
    };
    let mut paths = Vec::new();
    for entry in entries {
        let path = match entry {
            Ok(entry) => entry.path(),
            Err(problem) => fail!("{}: {}", folder.display(), problem),
        };
        if path.is_file() && path.extension().is_some_and(|extension| extension == "toml") {
            paths.push(path);
        }
    }
    paths.sort();

    // Without a configuration no spec row can be told from a pending row, so the check is refused.
    if paths.is_empty() {
        fail!("{}: no signoff configuration (*.toml) found, so the pending list can't be checked against its spec rows", folder.display());
    }
    let configs = paths.iter().map(|path| read_config(path)).collect::<Result<Vec<_>>>()?;
    judge(&pending_path.display().to_string(), &pending, &configs)
}

pub fn check_text(pending: &str, configs: &[Config]) -> Result<Vec<String>> {
    judge("signoff/pending", pending, configs)
}

fn judge(file: &str, pending: &str, configs: &[Config]) -> Result<Vec<String>> {
    let mut gates: Vec<&str> = FIXED_GATES.to_vec();
    gates.extend(configs.iter().flat_map(|config| config.specs.iter().map(String::as_str)));

    let mut seen: BTreeMap<String, usize> = BTreeMap::new();
    let mut keys = Vec::new();
    for (index, line) in pending.lines().enumerate() {
        let number = index + 1;
        let row = line.trim();
        if row.is_empty() || row.starts_with('#') {
            continue;
        }
        let (key, reason) = match row.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (row, ""),
        };
        if reason.is_empty() {
            fail!("{file}:{number}: row '{key}' gives no reason");
        }

        if key.contains('*') {
            fail!("{file}:{number}: key '{key}' holds a wildcard, and every row must name exactly one item");
        }
        if let Some(gate) = key.split([':', '/']).find(|part| gates.contains(part)) {
            fail!("{file}:{number}: key '{key}' names the accuracy gate '{gate}', and an accuracy gate can never stand on the pending list");
        }
        if !allowed(key, configs) {
            fail!("{file}:{number}: key '{key}' is of no allowed class (kdd:{{{}}}:ITEM or CONFIG:liberty:CELL/CORNER/present)", KDD_CLASSES.join(","));
        }
        if key.starts_with("kdd:tool:") && !reason.starts_with("tool:") {
            fail!("{file}:{number}: row '{key}' is a fault of the sign-off tool, and its reason must begin with 'tool:'");
        }
        if let Some(first) = seen.insert(key.to_string(), number) {
            fail!("{file}:{number}: key '{key}' is given twice, first on line {first}");
        }
        keys.push(key.to_string());
    }
    Ok(keys)
}

fn allowed(key: &str, configs: &[Config]) -> bool {
    match key.split(':').collect::<Vec<_>>().as_slice() {
        ["kdd", class, item] => KDD_CLASSES.contains(class) && is_item(item),
        [name, "liberty", path] => {
            configs.iter().any(|config| config.name == *name)
                && matches!(path.split('/').collect::<Vec<_>>().as_slice(), [cell, corner, "present"] if is_item(cell) && is_item(corner))
        }
        _ => false,
    }
}

fn is_item(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|character| character.is_ascii_alphanumeric() || matches!(character, '_' | '.' | '-'))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn configs() -> Vec<Config> {
        vec![Config { name: "ci".to_string(), specs: vec!["static_unseen".to_string(), "shift_unseen".to_string()] }]
    }

    fn error(text: &str) -> String {
        check_text(text, &configs()).unwrap_err().0
    }

    fn folder(label: &str) -> std::path::PathBuf {
        let root = std::env::temp_dir().join(format!("kilodaydrift-pending-{}-{}", std::process::id(), label));
        std::fs::remove_dir_all(&root).ok();
        std::fs::create_dir_all(root.join("signoff")).unwrap();
        root
    }

    const GOOD_CONFIG: &str = "name = \"ci\"\n\n[[spec]]\nname = \"shift_unseen\"\nmax = 0.5\n";

    #[test]
    fn every_kdd_class_passes() {
        for class in KDD_CLASSES {
            let reason = if class == "tool" { "tool: judges one netlist" } else { "not built yet" };
            let key = format!("kdd:{class}:item_1.a-b");
            assert_eq!(check_text(&format!("{key}  {reason}\n"), &configs()).unwrap(), [key]);
        }
    }

    #[test]
    fn liberty_row_of_a_named_config_passes() {
        let text = "# comment\n\n  # indented comment\nci:liberty:kdd_hvt__inv_1/fresh_nominal/present  missed after 12 rounds\n";
        assert_eq!(check_text(text, &configs()).unwrap(), ["ci:liberty:kdd_hvt__inv_1/fresh_nominal/present"]);
    }

    #[test]
    fn empty_list_passes() {
        assert!(check_text("# nothing pending\n\n", &configs()).unwrap().is_empty());
    }

    #[test]
    fn other_classes_fail() {
        for key in ["kdd:misc:x", "ci:spec:shift_unseen", "other:liberty:kdd_hvt__inv_1/fresh_nominal/present", "ci:liberty:fresh_nominal/present", "kdd:cell:a/b", "kdd:cell:"] {
            assert!(check_text(&format!("{key}  a reason\n"), &configs()).is_err(), "{key}");
        }
    }

    #[test]
    fn class_error_names_line_and_key() {
        assert!(error("kdd:cell:nand2_1  not built\nkdd:misc:x  a reason\n").contains(":2: key 'kdd:misc:x'"));
    }

    #[test]
    fn arcs_gate_fails() {
        let text = error("kdd:part:arcs  not built\n");
        assert!(text.contains("accuracy gate 'arcs'") && text.contains("can never stand on the pending list"));
    }

    #[test]
    fn reference_gate_fails() {
        assert!(error("kdd:part:reference  not built\n").contains("accuracy gate 'reference'"));
    }

    #[test]
    fn spec_row_gate_fails() {
        assert!(error("kdd:part:shift_unseen  not built\n").contains("accuracy gate 'shift_unseen'"));
        assert!(error("ci:liberty:shift_unseen/fresh_nominal/present  missed\n").contains("accuracy gate 'shift_unseen'"));
    }

    #[test]
    fn tool_row_without_tool_reason_fails() {
        assert!(error("kdd:tool:envelope_signoff  signoff judges one netlist\n").contains("'tool:'"));
    }

    #[test]
    fn duplicate_key_fails() {
        assert!(error("kdd:cell:nand2_1  not built\nkdd:cell:nand2_1  still not built\n").contains("twice, first on line 1"));
    }

    #[test]
    fn garbled_line_fails() {
        assert!(error("kdd:cell:nand2_1\n").contains(":1: row 'kdd:cell:nand2_1' gives no reason"));
    }

    #[test]
    fn wildcard_fails() {
        assert!(error("kdd:cell:*  not built\n").contains("wildcard"));
    }

    #[test]
    fn missing_pending_file_fails() {
        let root = folder("missing");
        std::fs::write(root.join("signoff/ci.toml"), GOOD_CONFIG).unwrap();
        let text = check(&root).unwrap_err().0;
        std::fs::remove_dir_all(&root).ok();
        assert!(text.contains("signoff/pending"));
    }

    #[test]
    fn garbled_config_names_line_and_column() {
        let root = folder("garbled");
        std::fs::write(root.join("signoff/pending"), "kdd:cell:nand2_1  not built\n").unwrap();
        std::fs::write(root.join("signoff/ci.toml"), "name = \"ci\"\n\n[[spec]]\nname = = 1\n").unwrap();
        let text = check(&root).unwrap_err().0;
        std::fs::remove_dir_all(&root).ok();
        assert!(text.contains("ci.toml:4:8:"), "{text}");
    }

    #[test]
    fn good_folder_returns_its_keys() {
        let root = folder("good");
        std::fs::write(root.join("signoff/pending"), "# pending\nkdd:cell:nand2_1  not built yet\nci:liberty:kdd_hvt__inv_4/fresh_safe/present  12 grid-cell centres missed\n").unwrap();
        std::fs::write(root.join("signoff/models.toml"), GOOD_CONFIG).unwrap();
        let keys = check(&root);
        std::fs::remove_dir_all(&root).ok();
        assert_eq!(keys.unwrap(), ["kdd:cell:nand2_1", "ci:liberty:kdd_hvt__inv_4/fresh_safe/present"]);
    }

    #[test]
    fn config_name_falls_back_to_stem() {
        let root = folder("stem");
        let path = root.join("signoff/kdd_hvt.toml");
        std::fs::write(&path, "[[spec]]\nname = \"static_unseen\"\n").unwrap();
        let config = read_config(&path);
        std::fs::remove_dir_all(&root).ok();
        assert_eq!(config.unwrap(), Config { name: "kdd_hvt".to_string(), specs: vec!["static_unseen".to_string()] });
    }

    #[test]
    fn spec_without_name_fails() {
        let root = folder("nameless");
        let path = root.join("signoff/ci.toml");
        std::fs::write(&path, "name = \"ci\"\n[[spec]]\nmax = 1.0\n").unwrap();
        let result = read_config(&path);
        std::fs::remove_dir_all(&root).ok();
        assert!(result.unwrap_err().0.contains("ci.toml"));
    }

    #[test]
    fn non_utf8_pending_list_names_its_line() {
        let root = folder("not_utf8");
        std::fs::write(root.join("signoff/ci.toml"), GOOD_CONFIG).unwrap();
        std::fs::write(root.join("signoff/pending"), b"# open items\nkdd:part:solver    not built \xe9t\n").unwrap();
        let result = check(&root);
        std::fs::remove_dir_all(&root).ok();
        let problem = result.unwrap_err().0;
        assert!(problem.contains("pending:2:30: byte 0xe9 is not UTF-8 text"), "{problem}");
    }
}
