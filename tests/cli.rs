use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn written(name: &str, bytes: &[u8]) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("kilodaydrift-cli-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(name);
    std::fs::write(&path, bytes).unwrap();
    path
}

/// Exit code and everything printed, from the project's root.
fn run(arguments: &[&str]) -> (i32, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_kilodaydrift")).args(arguments).current_dir(root()).output().unwrap();
    let printed = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    (output.status.code().unwrap_or(-1), printed)
}

fn refused(arguments: &[&str], named: &[&str]) {
    let (code, printed) = run(arguments);
    assert_ne!(code, 0, "{arguments:?} was accepted: {printed}");
    for word in named {
        assert!(printed.contains(word), "{arguments:?} does not name '{word}': {printed}");
    }
}

fn accepted(arguments: &[&str]) -> String {
    let (code, printed) = run(arguments);
    assert_eq!(code, 0, "{arguments:?} was refused: {printed}");
    printed
}

fn trace() -> String {
    root().join("tests/cases/traces/dvfs.csv").display().to_string()
}

// FLAGS

#[test]
fn infinity_and_overflow_name_the_flag_and_value() {
    refused(&["bti", "cycles", "--years", "inf"], &["--years", "'inf'", "8e15 s"]);
    refused(&["bti", "cycles", "--years", "1e300"], &["--years", "'1e300'"]);
    refused(&["bti", "cycles", "--years", "-inf"], &["--years", "'-inf'"]);
    refused(&["bti", "cycles", "--clock-hz", "inf"], &["--clock-hz", "'inf'", "10 GHz"]);
    refused(&["bti", "cycles", "--activity", "nan"], &["--activity", "'nan'"]);
    refused(&["bti", "cycles", "--years", "five"], &["--years", "'five'", "not a number"]);
}

#[test]
fn each_flag_of_the_cycle_count_has_its_own_message() {
    refused(&["bti", "cycles", "--activity", "0"], &["--activity 0", "above 0"]);
    let (_, zero) = run(&["bti", "cycles", "--activity", "0"]);
    assert!(!zero.contains("within 0 to 1"), "{zero}");
    refused(&["bti", "cycles", "--clock-hz", "0"], &["--clock-hz 0", "running clock"]);
    refused(&["bti", "cycles", "--activity", "1.000001"], &["--activity", "'1.000001'", "within 0 to 1"]);
    refused(&["bti", "cycles", "--years", "0"], &["--years", "'0'"]);
    refused(&["bti", "cycles", "--activity", "1e-320"], &["--activity 1e-320", "no finite AC period"]);
    let tiny = accepted(&["bti", "cycles", "--years", "5e-300", "--clock-hz", "1e9"]);
    assert!(tiny.starts_with("5e-300 years"), "{tiny}");
}

#[test]
fn unit_slip_in_the_clock_is_a_range_error() {
    refused(&["bti", "cycles", "--clock-hz", "50e12"], &["--clock-hz", "'50e12'", "10 GHz"]);
    refused(&["bti", "cycles", "--clock-hz", "1.0000001e10"], &["--clock-hz", "10 GHz"]);
    accepted(&["bti", "cycles", "--clock-hz", "1e10", "--years", "1", "--activity", "0.01"]);
}

#[test]
fn cycle_count_stops_at_the_engines_count() {
    let paper = accepted(&["bti", "cycles"]);
    assert!(paper.contains("m = 7.884e15 cycles"), "{paper}");
    let below = accepted(&["bti", "cycles", "--years", "5", "--clock-hz", "1e9", "--activity", "0.1"]);
    assert!(below.contains("m = 1.5768e16 cycles"), "{below}");
    refused(&["bti", "cycles", "--years", "5", "--clock-hz", "1e9", "--activity", "0.102"], &["--years 5", "1.6e16"]);
    let longest = (8e15 / (365.0 * 86400.0)).to_string();
    accepted(&["bti", "cycles", "--years", &longest, "--clock-hz", "1e-9", "--activity", "1"]);
    let past = (8e15 * (1.0 + 1e-12) / (365.0 * 86400.0)).to_string();
    refused(&["bti", "cycles", "--years", &past, "--clock-hz", "1e-9", "--activity", "1"], &["--years", "8e15 s"]);
}

#[test]
fn times_have_an_upper_limit() {
    refused(&["bti", "trace", &trace(), "--times", "1e12"], &["--times", "'1e12'", "2 to 10000"]);
    refused(&["bti", "trace", &trace(), "--times", "10001"], &["--times", "'10001'"]);
    refused(&["bti", "trace", &trace(), "--times", "1"], &["--times", "'1'"]);
    let out = written("times.csv", b"").with_extension("");
    let printed = accepted(&["bti", "trace", &trace(), "--times", "10000", "--out", &out.display().to_string()]);
    assert!(printed.contains("time_s,nbti_mv,pbti_mv"), "{printed}");
}

#[test]
fn output_prefix_needs_a_file_name() {
    refused(&["bti", "trace", &trace(), "--out", ""], &["--out ''", "file name"]);
    let folder = written("prefix.csv", b"").with_file_name("prefix_folder");
    std::fs::create_dir_all(&folder).unwrap();
    let folder = folder.display().to_string();
    refused(&["bti", "trace", &trace(), "--out", &format!("{folder}/")], &["--out", "file name"]);
    refused(&["bti", "trace", &trace(), "--out", &folder], &["--out", "file name"]);
}

#[test]
fn mission_named_in_capitals_is_still_a_mission() {
    let path = written("HOLD.TOML", &std::fs::read(root().join("missions/hold.toml")).unwrap());
    let out = path.with_extension("out").display().to_string();
    let printed = accepted(&["bti", "trace", &path.display().to_string(), "--times", "3", "--out", &out]);
    assert!(printed.contains("time_s,nbti_mv,pbti_mv"), "{printed}");
}

#[test]
fn flag_of_another_subcommand_or_given_twice_is_named() {
    refused(&["bti", "cycles", "--duty", "0.3"], &["'--duty'"]);
    refused(&["bti", "trace", &trace(), "--activity", "0.9"], &["'--activity'"]);
    refused(&["bti", "missions", "--family", "nosuch"], &["'--family'"]);
    refused(&["bti", "cycles", "--years", "5", "--years", "6"], &["'--years <YEARS>'", "multiple times"]);
    refused(&["characterise", "--keep", "--keep"], &["'--keep'", "multiple times"]);
    refused(&["netlists", "--corners", "fresh_nominal", "--corners", "fresh_safe"], &["'--corners <CORNERS>'", "multiple times"]);
    refused(&["bti", "trace", &trace(), "--duty", "1.5"], &["--duty", "'1.5'", "within 0 to 1"]);
    refused(&["bti", "trace", &trace(), "--held", "loose"], &["--held", "'loose'"]);
    refused(&["bti", "shifts", "--family", "nosuch"], &["nosuch"]);
    refused(&["unseen", "--mode", "nominal", "--count", "0"], &["--count", "'0'", "1 to 1000"]);
    refused(&["unseen", "--mode", "nominal", "--count", "1001"], &["--count", "'1001'"]);
    refused(&["verify", "unseen", "--seed", "3"], &["--count"]);
    let (code, printed) = run(&["verify", "unseen", "--seed", "3", "--count", "1000", "--corner", "nokit_corner"]);
    assert!(code != 0 && printed.contains("nokit_corner") && !printed.contains("--count"), "{printed}");
}

#[test]
fn unknown_words_are_named() {
    refused(&["bti", "cycle"], &["'cycle'", "'cycles'"]);
    refused(&["tabels"], &["'tabels'", "'tables'"]);
    refused(&["bti", "cycles", "-years", "5"], &["'-years'", "--years"]);
    refused(&["bti", "cycles", "--yeras", "5"], &["'--yeras'", "--years"]);
}

#[test]
fn every_subcommand_has_help() {
    let commands: [&[&str]; 19] = [
        &[],
        &["run"],
        &["characterise"],
        &["bti"],
        &["bti", "shifts"],
        &["bti", "cycles"],
        &["bti", "trace"],
        &["bti", "missions"],
        &["bti", "bench"],
        &["unseen"],
        &["verify"],
        &["verify", "unseen"],
        &["verify", "golden"],
        &["verify", "tables"],
        &["netlists"],
        &["golden", "write"],
        &["tables"],
        &["tables", "points"],
        &["pending", "check"],
    ];
    for command in commands {
        let arguments: Vec<&str> = command.iter().copied().chain(["--help"]).collect();
        let printed = accepted(&arguments);
        assert!(printed.contains("Usage: kilodaydrift"), "{arguments:?}: {printed}");
    }
}

// FILES

fn mission(total: &str, clock: &str) -> String {
    std::fs::read_to_string(root().join("missions/hold.toml")).unwrap().replacen("total_seconds = 157680010.0", &format!("total_seconds = {total}"), 1).replacen("clock_hz = 10e6", &format!("clock_hz = {clock}"), 1)
}

#[test]
fn absurd_mission_durations_and_clocks_are_refused_by_the_loader() {
    let cases = [
        (mission("1e300", "10e6"), "total_seconds = 1e300"),
        (mission("157680010.0", "1e300"), "clock_hz = 1e300"),
        (mission("157680010.0", "50e12"), "clock_hz = 50e12"),
        (mission("157680010.0", "10e6").replacen("seconds = 157680000.0", "seconds = 1e300", 1), "seconds = 1e300"),
    ];
    for (index, (text, named)) in cases.iter().enumerate() {
        let path = written(&format!("absurd_{index}.toml"), text.as_bytes());
        let started = std::time::Instant::now();
        refused(&["bti", "trace", &path.display().to_string(), "--times", "3"], &[&format!("absurd_{index}.toml:"), named]);
        assert!(started.elapsed().as_secs() < 10, "case {index} took {:?}", started.elapsed());
    }
    let row = |from: &str, to: &str| std::fs::read_to_string(trace()).unwrap().replacen(from, to, 1);
    for (index, (text, named)) in [(row("10,1.80,85,1,1", "1e300,1.80,85,1,1"), "duration_s = 1e300"), (row("10,1.80,85,1,1", "10,1.80,85,1e300,1"), "clock_hz = 1e300")].iter().enumerate() {
        let path = written(&format!("absurd_{index}.csv"), text.as_bytes());
        refused(&["bti", "trace", &path.display().to_string(), "--times", "3"], &[&format!("absurd_{index}.csv:3:"), named]);
    }
}

#[test]
fn non_utf8_names_the_file_and_line() {
    refused(&["bti", "trace", "tests/cases/traces/not_utf8.csv"], &["not_utf8.csv:4:", "0xff", "not UTF-8"]);
    let mut bytes = std::fs::read(root().join("missions/hold.toml")).unwrap();
    let at = bytes.windows(4).position(|window| window == b"safe").unwrap();
    bytes[at] = 0xfe;
    let line = bytes[..at].iter().filter(|byte| **byte == b'\n').count() + 1;
    let path = written("not_utf8.toml", &bytes);
    refused(&["bti", "trace", &path.display().to_string()], &[&format!("not_utf8.toml:{line}:"), "0xfe"]);
}

#[test]
fn an_old_held_state_corner_names_the_held_library() {
    refused(&["netlists", "--corners", "aged_hold_nominal_held1"], &["corner 'aged_hold_nominal_held1' is gone", "corner aged_hold_nominal_held,", "kdd_hvt__inv_1__held1"]);
    refused(&["verify", "unseen", "--corner", "aged_hold_safe_held0"], &["corner aged_hold_safe_held,"]);
    refused(&["characterise", "--corners", "fresh_nominal,aged_hold_nominal_held0", "--sample", "ci"], &["corner aged_hold_nominal_held,"]);
    refused(&["characterise", "--sample", "kdd_hvt"], &["--sample", "'kdd_hvt'"]);
    refused(&["characterise", "--config", "ci"], &["--config"]);
}
