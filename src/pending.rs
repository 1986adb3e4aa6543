use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::{fail, line_and_column, read_text, Result};

const KDD_CLASSES: [&str; 7] = ["engine", "cell", "family", "corner", "part", "fault", "tool"];
const FIXED_GATES: [&str; 2] = ["arcs", "reference"];

/// A signoff configuration as the pending list sees it.
#[derive(Clone, Debug, PartialEq)]
pub struct Config {
    pub name: String,
    pub specs: Vec<String>,
    pub corners: Vec<Corner>,
    pub cells: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub lib: bool, // false once the corner is left out of its configuration
}

// CONFIGURATIONS

pub fn read_config(path: &Path) -> Result<Config> {
    let text = read_text(path)?;
    let file = path.display().to_string();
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

    let specs = named_entries(&file, &table, "spec")?.into_iter().map(|(spec, _)| spec).collect();
    let corners = named_entries(&file, &table, "corner")?
        .into_iter()
        .map(|(corner, row)| Corner { name: corner, lib: row.contains_key("lib") })
        .collect();

    let mut cells = Vec::new();
    let library = match table.get("library") {
        Some(toml::Value::Table(library)) => Some(library),
        Some(other) => fail!("{file}: key 'library' has value {other}, which is not a [library] table"),
        None => None,
    };
    match library.and_then(|library| library.get("cells")) {
        Some(toml::Value::Array(names)) => {
            for (index, cell) in names.iter().enumerate() {
                match cell {
                    toml::Value::String(cell) if !cell.trim().is_empty() => cells.push(cell.clone()),
                    other => fail!("{file}: [library] cells entry {} is {other}, which is not a non-empty string", index + 1),
                }
            }
        }
        Some(other) => fail!("{file}: [library] cells has value {other}, which is not an array of cell names"),
        None => {}
    }

    Ok(Config { name, specs, corners, cells })
}

/// The name of every [[KEY]] table of a configuration, with the table.
fn named_entries<'a>(file: &str, table: &'a toml::Table, key: &str) -> Result<Vec<(String, &'a toml::Table)>> {
    let rows = match table.get(key) {
        Some(toml::Value::Array(rows)) => rows.as_slice(),
        Some(other) => fail!("{file}: key '{key}' has value {other}, which is not an array of [[{key}]] tables"),
        None => &[],
    };
    let mut entries = Vec::new();
    for (index, row) in rows.iter().enumerate() {
        let number = index + 1;
        let toml::Value::Table(row) = row else {
            fail!("{file}: [[{key}]] entry {number} is not a table");
        };
        match row.get("name") {
            Some(toml::Value::String(name)) if !name.trim().is_empty() => entries.push((name.clone(), row)),
            Some(other) => fail!("{file}: [[{key}]] entry {number} has name {other}, which is not a non-empty string"),
            None => fail!("{file}: [[{key}]] entry {number} has no name"),
        }
    }
    Ok(entries)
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

enum Row<'a> {
    Kdd,
    LeftOutCell { config: &'a str, cell: &'a str, corner: &'a str },
    LeftOutCorner { config: &'a str, corner: &'a str },
}

fn judge(file: &str, pending: &str, configs: &[Config]) -> Result<Vec<String>> {
    let mut gates: Vec<&str> = FIXED_GATES.to_vec();
    gates.extend(configs.iter().flat_map(|config| config.specs.iter().map(String::as_str)));

    let mut seen: BTreeMap<String, usize> = BTreeMap::new();
    let mut left_out: BTreeSet<(&str, &str, &str)> = BTreeSet::new();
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
        let Some(class) = classify(key) else {
            fail!(
                "{file}:{number}: key '{key}' is of no allowed class (kdd:{{{}}}:ITEM, CONFIG:liberty:CELL/CORNER/present or CONFIG:liberty:CORNER/present)",
                KDD_CLASSES.join(",")
            );
        };
        if key.starts_with("kdd:tool:") && !reason.starts_with("tool:") {
            fail!("{file}:{number}: row '{key}' is a fault of the sign-off tool, and its reason must begin with 'tool:'");
        }

        // LIBERTY ROWS
        match class {
            Row::Kdd => {}
            Row::LeftOutCell { config, cell, corner } => {
                let Some(found) = configs.iter().find(|candidate| candidate.name == config) else {
                    fail!("{file}:{number}: key '{key}' names configuration {config}, and no signoff configuration has that name");
                };
                if !found.corners.iter().any(|candidate| candidate.name == corner) {
                    fail!("{file}:{number}: key '{key}' leaves out a cell at corner {corner}, but configuration {config} has no corner {corner}");
                }
                if !found.cells.iter().any(|candidate| candidate == cell) {
                    fail!("{file}:{number}: key '{key}' leaves out cell {cell}, but configuration {config} has no cell {cell} in [library] cells");
                }
                left_out.insert((config, cell, corner));
            }
            Row::LeftOutCorner { config, corner } => {
                let Some(found) = configs.iter().find(|candidate| candidate.name == config) else {
                    fail!("{file}:{number}: key '{key}' names configuration {config}, and no signoff configuration has that name");
                };
                match found.corners.iter().find(|candidate| candidate.name == corner) {
                    None => fail!("{file}:{number}: key '{key}' leaves out corner {corner}, but configuration {config} has no corner {corner}"),
                    Some(kept) if kept.lib => fail!(
                        "{file}:{number}: key '{key}' leaves out corner {corner}, but configuration {config} still gives it a lib, and a corner left out must have none"
                    ),
                    Some(_) => {}
                }
            }
        }

        if let Some(first) = seen.insert(key.to_string(), number) {
            fail!("{file}:{number}: key '{key}' is given twice, first on line {first}");
        }
        keys.push(key.to_string());
    }

    // NOTHING LEFT TO JUDGE
    for config in configs {
        let judged: Vec<&str> = config.corners.iter().filter(|corner| corner.lib).map(|corner| corner.name.as_str()).collect();
        let why = if judged.is_empty() {
            "none of its corners has a lib"
        } else if config.cells.is_empty() {
            "it lists no cells in [library] cells"
        } else if config.cells.iter().all(|cell| judged.iter().all(|corner| left_out.contains(&(config.name.as_str(), cell.as_str(), *corner)))) {
            "every cell at every corner with a lib is listed as left out"
        } else {
            continue;
        };
        fail!("{file}: configuration {} has nothing left to judge, because {why}, and a configuration with nothing left to judge is no pass", config.name);
    }
    Ok(keys)
}

fn classify(key: &str) -> Option<Row<'_>> {
    match key.split(':').collect::<Vec<_>>().as_slice() {
        ["kdd", class, item] => (KDD_CLASSES.contains(class) && is_item(item)).then_some(Row::Kdd),
        [config, "liberty", path] => match path.split('/').collect::<Vec<_>>().as_slice() {
            [cell, corner, "present"] if is_item(cell) && is_item(corner) => Some(Row::LeftOutCell { config, cell, corner }),
            [corner, "present"] if is_item(corner) => Some(Row::LeftOutCorner { config, corner }),
            _ => None,
        },
        _ => None,
    }
}

fn is_item(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|character| character.is_ascii_alphanumeric() || matches!(character, '_' | '.' | '-'))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn config(name: &str, corners: &[(&str, bool)], cells: &[&str]) -> Config {
        Config {
            name: name.to_string(),
            specs: Vec::new(),
            corners: corners.iter().map(|(corner, lib)| Corner { name: corner.to_string(), lib: *lib }).collect(),
            cells: cells.iter().map(|cell| cell.to_string()).collect(),
        }
    }

    fn configs() -> Vec<Config> {
        let specs = vec!["static_unseen".to_string(), "shift_unseen".to_string()];
        vec![Config { specs, ..config("ci", &[("fresh_nominal", true), ("fresh_safe", true)], &["kdd_hvt__inv_1", "kdd_hvt__inv_4"]) }]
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

    fn read_written(label: &str, text: &str) -> Result<Config> {
        let root = folder(label);
        let path = root.join("signoff/ci.toml");
        std::fs::write(&path, text).unwrap();
        let config = read_config(&path);
        std::fs::remove_dir_all(&root).ok();
        config
    }

    const GOOD_CONFIG: &str = "name = \"ci\"

[[corner]]
name = \"fresh_nominal\"
lib = [\"build/liberty/kdd_hvt__fresh_nominal.lib\"]

[[corner]]
name = \"fresh_safe\"
lib = [\"build/liberty/kdd_hvt__fresh_safe.lib\"]

[library]
cells = [\"kdd_hvt__inv_1\", \"kdd_hvt__inv_4\"]

[[spec]]
name = \"shift_unseen\"
max = 0.5
";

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
        std::fs::write(root.join("signoff/pending"), "# pending\nkdd:cell:nand2_1  not built yet\nci:liberty:kdd_hvt__inv_4/fresh_safe/present  12 check points missed\n").unwrap();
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
        assert_eq!(config.unwrap(), Config { name: "kdd_hvt".to_string(), specs: vec!["static_unseen".to_string()], corners: Vec::new(), cells: Vec::new() });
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

    #[test]
    fn held_variant_row_passes_under_its_own_config() {
        let held = config("ci_held", &[("aged_hold_nominal_held", true)], &["kdd_hvt__inv_1__held0", "kdd_hvt__inv_1__held1"]);
        let configs = [configs(), vec![held]].concat();
        let row = "kdd_hvt__inv_1__held0/aged_hold_nominal_held/present  missed after 12 rounds\n";
        let keys = check_text(&format!("ci_held:liberty:{row}"), &configs).unwrap();
        assert_eq!(keys, ["ci_held:liberty:kdd_hvt__inv_1__held0/aged_hold_nominal_held/present"]);

        let problem = check_text(&format!("ci:liberty:{row}"), &configs).unwrap_err().0;
        assert!(problem.contains("signoff/pending:1: key 'ci:liberty:"), "{problem}");
        assert!(problem.contains("configuration ci has no corner aged_hold_nominal_held"), "{problem}");
    }

    #[test]
    fn row_of_a_cell_the_config_lacks_fails() {
        let problem = error("ci:liberty:kdd_hvt__nand2_1/fresh_nominal/present  missed\n");
        assert!(problem.contains("configuration ci has no cell kdd_hvt__nand2_1"), "{problem}");
    }

    #[test]
    fn left_out_corner_row_needs_the_corner_without_a_lib() {
        let configs = [config("ci", &[("fresh_nominal", true), ("aged_hold_nominal", false)], &["kdd_hvt__inv_1"])];
        let row = |corner: &str| check_text(&format!("ci:liberty:{corner}/present  missed at 3 of 40 points\n"), &configs);
        assert_eq!(row("aged_hold_nominal").unwrap(), ["ci:liberty:aged_hold_nominal/present"]);

        let problem = row("fresh_nominal").unwrap_err().0;
        assert!(problem.contains("configuration ci still gives it a lib"), "{problem}");
        let problem = row("aged_orbit_safe").unwrap_err().0;
        assert!(problem.contains("configuration ci has no corner aged_orbit_safe"), "{problem}");
    }

    #[test]
    fn config_without_a_lib_corner_fails() {
        let bare = config("ci", &[("fresh_nominal", false), ("fresh_safe", false)], &["kdd_hvt__inv_1"]);
        let problem = check_text("", &[bare]).unwrap_err().0;
        assert!(problem.contains("configuration ci has nothing left to judge") && problem.contains("is no pass"), "{problem}");
        assert!(check_text("", &[config("ci", &[], &["kdd_hvt__inv_1"])]).is_err());

        let kept = config("ci", &[("fresh_nominal", false), ("fresh_safe", true)], &["kdd_hvt__inv_1"]);
        assert!(check_text("", &[kept]).unwrap().is_empty());
    }

    #[test]
    fn config_with_every_cell_left_out_fails() {
        let configs = [config("ci", &[("fresh_nominal", true), ("aged_hold_nominal", false)], &["kdd_hvt__inv_1", "kdd_hvt__inv_4"])];
        let first = "ci:liberty:kdd_hvt__inv_1/fresh_nominal/present  missed\n";
        let second = "ci:liberty:kdd_hvt__inv_4/fresh_nominal/present  missed\n";
        for text in [format!("{first}{second}"), format!("{second}{first}")] {
            let problem = check_text(&text, &configs).unwrap_err().0;
            assert!(problem.contains("configuration ci has nothing left to judge") && problem.contains("is no pass"), "{problem}");
        }
        assert_eq!(check_text(first, &configs).unwrap().len(), 1);
        assert_eq!(check_text(second, &configs).unwrap().len(), 1);
    }

    #[test]
    fn read_config_returns_corners_and_cells() {
        let text = "name = \"ci\"

[[corner]]
name = \"fresh_nominal\"
lib = [\"build/liberty/kdd_hvt__fresh_nominal.lib\"]

[[corner]]
name = \"aged_hold_nominal\"
vdd = 1.8

[library]
cells = [\"kdd_hvt__inv_1\", \"kdd_hvt__inv_4\"]
";
        let expected = config("ci", &[("fresh_nominal", true), ("aged_hold_nominal", false)], &["kdd_hvt__inv_1", "kdd_hvt__inv_4"]);
        assert_eq!(read_written("corners", text).unwrap(), expected);
    }

    #[test]
    fn garbled_cells_fail() {
        let problem = read_written("cells", "name = \"ci\"\n[library]\ncells = \"kdd_hvt__inv_1\"\n").unwrap_err().0;
        assert!(problem.contains("ci.toml") && problem.contains("[library] cells"), "{problem}");
    }

    #[test]
    fn corner_without_name_fails() {
        let problem = read_written("corner", "name = \"ci\"\n[[corner]]\nvdd = 1.8\n").unwrap_err().0;
        assert!(problem.contains("ci.toml") && problem.contains("[[corner]] entry 1 has no name"), "{problem}");
    }
}
