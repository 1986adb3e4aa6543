use std::path::{Path, PathBuf};

use kilodaydrift::bti::schedule::Stress;
use kilodaydrift::bti::stress::{mode_shift, stress_in};
use kilodaydrift::bti::{Kind, Params};
use kilodaydrift::mission::{Mission, Mode};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn shipped(name: &str) -> String {
    std::fs::read_to_string(root().join("missions").join(name)).unwrap()
}

fn written(name: &str, text: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("kilodaydrift-missions-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

#[test]
fn shipped_missions_load() {
    let hold = Mission::load(&root().join("missions/hold.toml")).unwrap();
    assert!(hold.modes[hold.mode("nominal").unwrap()].is_static());
    assert!(!hold.modes[hold.mode("safe").unwrap()].is_static());
    assert_eq!(hold.repetitions(), (1, 0.0));
    let orbit = Mission::load(&root().join("missions/orbit.toml")).unwrap();
    assert_eq!(orbit.pattern_seconds(), 5700.0);
    assert_eq!(orbit.repetitions(), (27663, 900.0));
}

#[test]
fn value_just_past_each_limit_fails_with_file_line_and_value() {
    let cases = [
        ("vdd = 1.30", "vdd = 0.0", "vdd = 0"),
        ("temp = 85.0\nclock_hz = 10e6", "temp = 125.001\nclock_hz = 10e6", "temp = 125.001"),
        ("temp = 85.0\nclock_hz = 10e6", "temp = -40.001\nclock_hz = 10e6", "temp = -40.001"),
        ("clock_hz = 10e6", "clock_hz = -1e-9", "clock_hz = -0.000000001"),
        ("activity = 0.02", "activity = 1.000001", "activity = 1.000001"),
        ("activity = 0.02", "activity = -0.000001", "activity = -0.000001"),
        ("activity = 0.02", "activity = 0.02\nsignal_probability = 1.000001", "signal_probability = 1.000001"),
        ("seconds = 10.0", "seconds = 0.0", "seconds = 0"),
        ("ramp_seconds = 100e-6", "ramp_seconds = -1e-12", "ramp_seconds = -0.000000000001"),
        ("ramp_seconds = 100e-6", "ramp_seconds = 10.0", "ramp_seconds = 10"),
    ];
    for (index, (from, to, named)) in cases.iter().enumerate() {
        let text = shipped("hold.toml").replacen(from, to, 1);
        assert_ne!(text, shipped("hold.toml"), "case {index} changed nothing");
        let path = written(&format!("past_{index}.toml"), &text);
        let problem = Mission::load(&path).expect_err(&format!("case {index} was accepted")).0;
        let changed = to.lines().find(|line| !from.lines().any(|old| old == *line)).unwrap();
        let line = text.lines().position(|line| line == changed).unwrap() + 1;
        assert!(problem.contains(&format!("{}:{line}:", path.display())), "case {index}: {problem}");
        assert!(problem.contains(named), "case {index}: {problem}");
    }
}

#[test]
fn limits_themselves_load() {
    let text = shipped("hold.toml").replacen("activity = 0.02", "activity = 1.0\nsignal_probability = 0.0", 1).replacen("temp = 85.0\nclock_hz = 10e6", "temp = 125.0\nclock_hz = 0.0", 1);
    let mission = Mission::load(&written("edges.toml", &text)).unwrap();
    let safe = &mission.modes[mission.mode("safe").unwrap()];
    assert_eq!((safe.activity, safe.signal_probability, safe.temp), (1.0, 0.0, 125.0));
    assert!(safe.is_static(), "a stopped clock follows the static rule");
    let idle = shipped("orbit.toml").replacen("activity = 0.02", "activity = 0.0", 1);
    let orbit = Mission::load(&written("idle.toml", &idle)).unwrap();
    assert!(orbit.modes[orbit.mode("safe").unwrap()].is_static(), "zero activity follows the static rule");
}

#[test]
fn garbled_and_missing_missions_fail() {
    let garbled = written("garbled.toml", "name = \"x\"\n[modes.nominal\nvdd = 1.8\n");
    let problem = Mission::load(&garbled).unwrap_err().0;
    assert!(problem.contains("garbled.toml:2:15:"), "{problem}");
    assert!(Mission::load(&root().join("missions/absent.toml")).unwrap_err().0.contains("absent.toml"));
    let unknown = written("unknown.toml", &shipped("hold.toml").replacen("vdd = 1.80", "vdd = 1.80\nvoltage = 1.8", 1));
    assert!(Mission::load(&unknown).unwrap_err().0.contains("voltage"));
    let no_mode = written("no_mode.toml", &shipped("hold.toml").replacen("mode = \"safe\"", "mode = \"sleep\"", 1));
    assert!(Mission::load(&no_mode).unwrap_err().0.contains("sleep"));
}

fn held(condition: bool) -> impl Fn(&Mode) -> kilodaydrift::Result<Stress> {
    move |mode: &Mode| stress_in(mode, Some(condition), 0.5)
}

#[test]
fn hold_shifts_match_the_dc_form_and_the_gate_condition() {
    let params = Params::load(&root().join("params/bti_assumed.toml")).unwrap();
    let hold = Mission::load(&root().join("missions/hold.toml")).unwrap();
    let pfet = mode_shift(&hold, &params, Kind::Pfet, "nominal", &held(true)).unwrap();
    let nfet = mode_shift(&hold, &params, Kind::Nfet, "nominal", &held(true)).unwrap();
    assert!((pfet.volts - 0.05993).abs() < 1e-4 && (nfet.volts - 0.03498).abs() < 1e-4, "{pfet:?} {nfet:?}");
    assert_eq!(pfet.seconds, 157680000.0);
    assert_eq!(mode_shift(&hold, &params, Kind::Pfet, "nominal", &held(false)).unwrap().volts, 0.0);
    // safe mode is entered with the whole nominal shift, which then relaxes
    let safe = mode_shift(&hold, &params, Kind::Pfet, "safe", &held(true)).unwrap();
    assert_eq!((safe.volts, safe.seconds), (pfet.volts, pfet.seconds));
}

#[test]
fn static_mode_without_a_held_state_fails() {
    let params = Params::load(&root().join("params/bti_assumed.toml")).unwrap();
    let hold = Mission::load(&root().join("missions/hold.toml")).unwrap();
    let unknown = |mode: &Mode| stress_in(mode, None, 0.5);
    let problem = mode_shift(&hold, &params, Kind::Pfet, "safe", &unknown).unwrap_err().0;
    assert!(problem.contains("'nominal' is static") && problem.contains("held input state"), "{problem}");
}

#[test]
fn shift_past_the_switching_limit_is_an_error() {
    let text = std::fs::read_to_string(root().join("params/bti_assumed.toml")).unwrap().replacen("a = 2.62e-5", "a = 2.62e-4", 1);
    let params = Params::load(&written("strong.toml", &text)).unwrap();
    let hold = Mission::load(&root().join("missions/hold.toml")).unwrap();
    let problem = mode_shift(&hold, &params, Kind::Pfet, "nominal", &held(true)).unwrap_err().0;
    assert!(problem.contains("599.2 mV") && problem.contains("350 mV"), "{problem}");
}
