use std::path::{Path, PathBuf};

use kilodaydrift::bti::schedule::Stress;
use kilodaydrift::bti::stress::{mode_shift, stress_in};
use kilodaydrift::bti::{Kind, Params};
use kilodaydrift::mission::{check, check_cycles, check_rate, Mission, Mode};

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
        ("clock_hz = 10e6", "clock_hz = -1e-9", "clock_hz = -1e-9"),
        ("activity = 0.02", "activity = 1.000001", "activity = 1.000001"),
        ("activity = 0.02", "activity = -0.000001", "activity = -0.000001"),
        ("activity = 0.02", "activity = 0.02\nsignal_probability = 1.000001", "signal_probability = 1.000001"),
        ("seconds = 10.0", "seconds = 0.0", "seconds = 0"),
        ("ramp_seconds = 100e-6", "ramp_seconds = -1e-12", "ramp_seconds = -1e-12"),
        ("ramp_seconds = 100e-6", "ramp_seconds = 10.0", "ramp_seconds = 10"),
        ("vdd = 1.30", "vdd = 2.4000001", "vdd = 2.4000001"),
        ("clock_hz = 10e6", "clock_hz = 1.0000001e10", "clock_hz = 1.0000001e10"),
        ("clock_hz = 10e6", "clock_hz = inf", "clock_hz = inf"),
        ("total_seconds = 157680010.0   # 5 years of 365 days, then 10 s of safe mode", "total_seconds = 8.000001e15", "total_seconds = 8.000001e15"),
        ("seconds = 10.0", "seconds = 8.000001e15", "seconds = 8.000001e15"),
        ("ramp_seconds = 100e-6", "ramp_seconds = nan", "ramp_seconds = nan: a ramp must be a finite time"),
        ("activity = 0.02", "activity = 1e-320", "activity = 1e-320: clock_hz x activity"),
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

/// The hold mission with its safe mode at `clock` and `activity`, each step and the total as given.
fn counted(clock: &str, activity: &str, nominal: &str, safe: &str, total: &str) -> String {
    shipped("hold.toml")
        .replacen("clock_hz = 10e6\nactivity = 0.02", &format!("clock_hz = {clock}\nactivity = {activity}"), 1)
        .replacen("seconds = 157680000.0", &format!("seconds = {nominal}"), 1)
        .replacen("seconds = 10.0", &format!("seconds = {safe}"), 1)
        .replacen("total_seconds = 157680010.0", &format!("total_seconds = {total}"), 1)
}

#[test]
fn counts_at_their_limits_load_and_just_past_fail() {
    // cycles over the whole mission at the safe mode's 1e10 toggles a second: 1.6e16 exactly
    let cycles = Mission::load(&written("cycles.toml", &counted("1e10", "1.0", "1.5e6", "1e5", "1.6e6").replacen("vdd = 1.30", "vdd = 2.4", 1))).unwrap();
    assert_eq!(cycles.modes[cycles.mode("safe").unwrap()].vdd, 2.4);
    let past = written("cycles_past.toml", &counted("1e10", "1.0", "1.5e6", "1e5", "1.6000001e6"));
    let problem = Mission::load(&past).unwrap_err().0;
    assert!(problem.contains("cycles_past.toml:19:") && problem.contains("total_seconds = 1.6000001e6") && problem.contains("1.6e16"), "{problem}");

    // repetitions of a 0.5 s pattern: 8e15 exactly
    let repeated = Mission::load(&written("repeated.toml", &counted("1.0", "1.0", "0.25", "0.25", "4e15"))).unwrap();
    assert_eq!(repeated.repetitions().0 as f64, 8e15);
    let params = Params::load(&root().join("params/bti_assumed.toml")).unwrap();
    let started = std::time::Instant::now();
    let shift = mode_shift(&repeated, &params, Kind::Pfet, "safe", &held(false)).unwrap();
    assert!(shift.volts > 0.0 && shift.volts < 0.35 && started.elapsed().as_secs() < 10, "{shift:?} in {:?}", started.elapsed());
    let past = written("repeated_past.toml", &counted("1.0", "1.0", "0.25", "0.25", "4.0000001e15"));
    let problem = Mission::load(&past).unwrap_err().0;
    assert!(problem.contains("repeated_past.toml:19:") && problem.contains("8e15") && problem.contains("repeats"), "{problem}");

    // the longest duration
    let longest = Mission::load(&written("longest.toml", &counted("1.0", "1.0", "4e15", "4e15", "8e15"))).unwrap();
    assert_eq!(longest.total_seconds, 8e15);
    let past = written("longest_past.toml", &counted("1.0", "1.0", "4e15", "4e15", "8.000001e15"));
    assert!(Mission::load(&past).unwrap_err().0.contains("total_seconds = 8.000001e15: a duration must lie above 0 and at most 8e15 s"));
}

#[test]
fn pattern_steps_stop_at_their_count() {
    let steps = |count: usize| {
        let mut text = shipped("orbit.toml").replacen("total_seconds = 157680000.0", "total_seconds = 1e9", 1).replacen("ramp_seconds = 100e-6", "ramp_seconds = 0.0", 1);
        let cut = text.find("[[schedule.step]]").unwrap();
        text.truncate(cut);
        for index in 0..count {
            text += &format!("[[schedule.step]]\nmode = \"{}\"\nseconds = 1.0\n", if index % 2 == 0 { "nominal" } else { "safe" });
        }
        text
    };
    assert_eq!(Mission::load(&written("most_steps.toml", &steps(10_000))).unwrap().pattern.len(), 10_000);
    let problem = Mission::load(&written("too_many_steps.toml", &steps(10_001))).unwrap_err().0;
    assert!(problem.contains("too_many_steps.toml:") && problem.contains("at most 10000 steps"), "{problem}");
}

#[test]
fn mission_shorter_than_a_billionth_of_its_pattern_keeps_its_time() {
    let text = shipped("orbit.toml").replacen("total_seconds = 157680000.0", "total_seconds = 5.6e-6", 1).replacen("ramp_seconds = 100e-6", "ramp_seconds = 0.0", 1);
    let mission = Mission::load(&written("short.toml", &text)).unwrap();
    assert_eq!(mission.repetitions(), (0, 5.6e-6));
    let params = Params::load(&root().join("params/bti_assumed.toml")).unwrap();
    let shift = mode_shift(&mission, &params, Kind::Pfet, "nominal", &held(true)).unwrap();
    assert!(shift.volts > 0.0 && shift.seconds <= 5.6e-6, "{shift:?}");
}

#[test]
fn every_key_has_a_rule_and_an_unknown_key_fails() {
    for (key, inside, outside) in [("vdd", 2.4, 0.0), ("temp", -40.0, 125.5), ("clock_hz", 1e10, -1.0), ("activity", 1.0, 1.5), ("signal_probability", 0.0, -0.5), ("duty", 0.5, 1.01), ("seconds", 8e15, 0.0), ("years", 1.0, f64::INFINITY)] {
        assert_eq!(check(key, inside), Ok(inside), "{key}");
        assert!(check(key, outside).is_err(), "{key} = {outside}");
        assert!(check(key, f64::NAN).is_err(), "{key} = NaN");
    }
    assert!(check("voltage", 1.8).unwrap_err().contains("'voltage'"));
    assert!(check("duty", -0.0).unwrap().is_sign_positive(), "-0 reads as 0");
    assert_eq!(check_rate(1e9, 0.05), Ok(5e7));
    assert_eq!(check_rate(0.0, 0.05), Ok(0.0));
    assert!(check_rate(1e-10, 1e-300).unwrap_err().contains("no finite AC period"));
    assert_eq!(check_cycles(1.6e6, 1e10, 1.0), Ok(1.6e16));
    assert!(check_cycles(1.6e6, 1e10, 1.0000001).is_err());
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

#[test]
fn parameter_that_drives_a_shift_past_the_limit_is_named() {
    let text = std::fs::read_to_string(root().join("params/bti_assumed.toml")).unwrap().replacen("ea = 0.10 ", "ea = 0.0 ", 1);
    let path = written("no_activation.toml", &text);
    let params = Params::load(&path).unwrap();
    let hold = Mission::load(&root().join("missions/hold.toml")).unwrap();
    let problem = mode_shift(&hold, &params, Kind::Pfet, "nominal", &held(true)).unwrap_err().0;
    // 59.93 mV over exp(-0.1 eV / kT) at 358.15 K, 0.039148, is 1530.8 mV
    for named in ["hold.toml", "1530.", "350 mV", &format!("{} [nbti]", path.display()), "ea = 0 ", "x 1 at 1.8 V"] {
        assert!(problem.contains(named), "'{named}' is not in: {problem}");
    }
    let nfet = mode_shift(&hold, &Params::load(&written("strong_pbti.toml", &text.replacen("a = 2.87e-5", "a = 5.74e-4", 1))).unwrap(), Kind::Nfet, "nominal", &held(true)).unwrap_err().0;
    assert!(nfet.contains("[pbti]") && nfet.contains("a = 5.74e-4"), "{nfet}");
}
