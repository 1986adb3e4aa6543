use std::path::{Path, PathBuf};

use kilodaydrift::bti::Params;

fn shipped() -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("params/bti_assumed.toml")).unwrap()
}

fn written(name: &str, text: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("params");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

fn with_value(table: &str, key: &str, value: &str) -> String {
    let mut section = "";
    shipped()
        .lines()
        .map(|line| {
            if line.starts_with('[') {
                section = if line.contains("nbti") { "nbti" } else { "pbti" };
            }
            if section == table && line.starts_with(&format!("{key} ")) {
                format!("{key} = {value}")
            } else {
                line.to_string()
            }
        })
        .collect::<Vec<_>>()
        .join("\n")
}

#[test]
fn shipped_file_loads_with_status_and_hash() {
    let params = Params::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("params/bti_assumed.toml")).unwrap();
    assert_eq!(params.status, "assumed");
    assert_eq!(params.sha256.len(), 64);
    assert_eq!(params.nbti.n, 0.20);
    assert_eq!(params.pbti.gamma, 3.5);
    assert!(params.provenance().contains(&params.sha256));
}

#[test]
fn value_just_past_each_limit_fails_and_is_named() {
    let cases = [
        ("nbti", "n", "0.0"),
        ("nbti", "n", "1.0"),
        ("pbti", "n", "-1e-9"),
        ("pbti", "n", "1.000000001"),
        ("nbti", "a", "0.0"),
        ("pbti", "a", "-1e-30"),
        ("nbti", "ea", "-1e-9"),
        ("pbti", "gamma", "-1e-9"),
        ("nbti", "gamma", "nan"),
    ];
    for (index, (table, key, value)) in cases.iter().enumerate() {
        let path = written(&format!("past_{index}.toml"), &with_value(table, key, value));
        let problem = Params::load(&path).expect_err(&format!("{table}.{key} = {value} was accepted")).0;
        assert!(problem.contains(&format!("{table}.{key}")), "{problem}");
        let line = with_value(table, key, value).lines().position(|line| line == format!("{key} = {value}")).unwrap() + 1;
        assert!(problem.contains(&format!("{}:{line}:", path.display())), "{problem}");
    }
}

#[test]
fn values_just_inside_each_limit_load() {
    let cases = [("nbti", "n", "1e-9"), ("pbti", "n", "0.999999999"), ("nbti", "a", "1e-30"), ("nbti", "ea", "0.0"), ("pbti", "gamma", "0")];
    for (index, (table, key, value)) in cases.iter().enumerate() {
        let path = written(&format!("inside_{index}.toml"), &with_value(table, key, value));
        Params::load(&path).unwrap_or_else(|problem| panic!("{table}.{key} = {value}: {problem}"));
    }
}

#[test]
fn status_and_basis_are_required() {
    let no_status = shipped().replace("status = \"assumed\"", "");
    assert!(Params::load(&written("no_status.toml", &no_status)).unwrap_err().0.contains("'status'"));
    let measured = shipped().replace("status = \"assumed\"", "status = \"measured\"");
    assert!(Params::load(&written("measured.toml", &measured)).unwrap_err().0.contains("measured"));
    let no_basis: String = shipped().lines().filter(|line| !line.starts_with("basis")).collect::<Vec<_>>().join("\n");
    assert!(Params::load(&written("no_basis.toml", &no_basis)).unwrap_err().0.contains("'basis'"));
    let extra = shipped().replace("n = 0.20", "n = 0.20\nalpha = 0.5");
    assert!(Params::load(&written("extra.toml", &extra)).unwrap_err().0.contains("nbti.alpha"));
}

#[test]
fn garbled_and_missing_files_fail() {
    let garbled = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/params/garbled.toml");
    let problem = Params::load(&garbled).unwrap_err().0;
    assert!(problem.contains("garbled.toml:3:6: not a readable TOML file"), "{problem}");
    let missing = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/params/absent.toml");
    assert!(Params::load(&missing).unwrap_err().0.contains("absent.toml"));
    let without_key = shipped().replace("ea = 0.08\n", "");
    assert!(Params::load(&written("no_ea.toml", &without_key)).unwrap_err().0.contains("pbti.ea"));
}

#[test]
fn non_utf8_byte_names_the_file_and_line() {
    let mut bytes = shipped().into_bytes();
    let at = bytes.windows(5).position(|window| window == b"gamma").unwrap();
    bytes[at] = 0xc3;
    let line = bytes[..at].iter().filter(|byte| **byte == b'\n').count() + 1;
    let path = written("not_utf8.toml", "");
    std::fs::write(&path, &bytes).unwrap();
    let problem = Params::load(&path).unwrap_err().0;
    assert!(problem.contains(&format!("not_utf8.toml:{line}:1: byte 0xc3 is not UTF-8 text")), "{problem}");
}
