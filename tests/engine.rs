use std::path::{Path, PathBuf};

use kilodaydrift::bti::schedule::{Instant, Stress};
use kilodaydrift::bti::stress::{largest_in, mode_shift, schedule, stress_in, RAMP_TOLERANCE};
use kilodaydrift::bti::sums::ac_stress;
use kilodaydrift::bti::trace::Trace;
use kilodaydrift::bti::{prefactor, Kind, Params};
use kilodaydrift::mission::{Mission, Mode};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn params() -> Params {
    Params::load(&root().join("params/bti_assumed.toml")).unwrap()
}

fn written(name: &str, text: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("kilodaydrift-engine-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

fn half_duty(held: bool) -> impl Fn(&Mode) -> kilodaydrift::Result<Stress> {
    move |mode: &Mode| stress_in(mode, Some(held), 0.5)
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs()
}

#[test]
fn orbit_repetitions_summed_equal_every_piece_added() {
    let params = params();
    let orbit = Mission::load(&root().join("missions/orbit.toml")).unwrap();
    for kind in [Kind::Pfet, Kind::Nfet] {
        let mechanism = kind.mechanism(&params);
        let written_out = schedule(&orbit, mechanism, &half_duty(true), 2).unwrap();
        for mode in ["nominal", "safe"] {
            let found = mode_shift(&orbit, &params, kind, mode, &half_duty(true)).unwrap();
            let peak = written_out.instant_at(found.seconds).unwrap();
            let inside = written_out.instant_at(found.seconds - if mode == "nominal" { 1234.5 } else { -345.6 }).unwrap();
            for instant in [peak, inside] {
                let direct = written_out.shift(mechanism.n, &instant, false).unwrap();
                let periodic = written_out.shift(mechanism.n, &instant, true).unwrap();
                assert!(relative(periodic, direct) < 1e-6, "{kind:?} {mode} at {instant:?}: {periodic} against {direct}");
            }
        }
    }
}

#[test]
fn trace_shifts_equal_the_hand_sums() {
    let params = params();
    let mission = Mission::load(&root().join("tests/cases/traces/dvfs.toml")).unwrap();
    let pbti = &params.pbti;
    let n = pbti.n;
    let nominal = prefactor(pbti, 1.8, 85.0).unwrap();
    let safe = prefactor(pbti, 1.3, 85.0).unwrap();

    // ten 1 s cycles at duty 0.5: the end of the train is equation (3) with t_s0 = 0.5 s
    let found = mode_shift(&mission, &params, Kind::Nfet, "nominal", &half_duty(false)).unwrap();
    let three = nominal * ac_stress(n, 0.5, 10);
    assert!(relative(found.volts, three) < 1e-12 && found.seconds == 10.0, "{found:?} against {three}");

    // the nfet is held off while parked, so safe mode is entered at 14 s with the relaxed train,
    // and its own 5 s cycle at duty 0.5 is added by 19 s
    let train = |time: f64| (0..10).map(|start| (time - start as f64).powf(n) - (time - start as f64 - 0.5).powf(n)).sum::<f64>();
    let entry = nominal * train(14.0);
    let bottom = nominal * train(19.0) + safe * (5f64.powf(n) - 2.5f64.powf(n));
    let found = mode_shift(&mission, &params, Kind::Nfet, "safe", &half_duty(false)).unwrap();
    let expected = entry.max(bottom);
    assert!(relative(found.volts, expected) < 1e-12, "{found:?}: entry {entry}, bottom {bottom}");
    assert_eq!(found.seconds, if entry > bottom { 14.0 } else { 19.0 });
    assert_eq!(found.ramp_segments, 0);

    // held on while parked, the nfet takes 4 s of DC stress at 1.80 V after the train
    let found = mode_shift(&mission, &params, Kind::Nfet, "parked", &half_duty(true)).unwrap();
    let dc = nominal * (train(14.0) + 4f64.powf(n));
    assert!(relative(found.volts, dc) < 1e-12, "{found:?} against {dc}");
}

#[test]
fn ramp_segments_double_until_the_shift_settles() {
    let params = params();
    let text = std::fs::read_to_string(root().join("missions/orbit.toml")).unwrap().replacen("ramp_seconds = 100e-6", "ramp_seconds = 30.0", 1);
    let mission = Mission::load(&written("long_ramp.toml", &text)).unwrap();
    let mechanism = &params.nbti;
    let found = mode_shift(&mission, &params, Kind::Pfet, "safe", &half_duty(true)).unwrap();
    assert!(found.ramp_segments >= 4, "{found:?}");
    let target = mission.mode("safe").unwrap();
    let at = |segments: usize| largest_in(&schedule(&mission, mechanism, &half_duty(true), segments).unwrap(), mechanism.n, target).unwrap().volts;
    let (coarse, chosen, finer) = (at(found.ramp_segments / 2), at(found.ramp_segments), at(2 * found.ramp_segments));
    assert_eq!(chosen, found.volts);
    assert!((chosen - coarse).abs() <= RAMP_TOLERANCE * chosen, "the chosen count settled: {coarse} {chosen}");
    assert!((finer - chosen).abs() <= RAMP_TOLERANCE * chosen, "{chosen} {finer}");
    assert!((at(found.ramp_segments / 4) - coarse).abs() > RAMP_TOLERANCE * coarse, "the count before it had not settled");
}

#[test]
fn stopped_clock_and_zero_activity_follow_the_static_rule() {
    let params = params();
    let orbit = std::fs::read_to_string(root().join("missions/orbit.toml")).unwrap();
    for (index, change) in [("activity = 0.02", "activity = 0.0"), ("clock_hz = 10e6", "clock_hz = 0.0")].iter().enumerate() {
        let mission = Mission::load(&written(&format!("still_{index}.toml"), &orbit.replacen(change.0, change.1, 1))).unwrap();
        let safe = &mission.modes[mission.mode("safe").unwrap()];
        assert!(safe.is_static());
        assert_eq!(stress_in(safe, Some(true), 0.5).unwrap(), Stress::Dc);
        assert_eq!(stress_in(safe, Some(false), 0.5).unwrap(), Stress::Relaxed);
        let problem = mode_shift(&mission, &params, Kind::Pfet, "nominal", &|mode: &Mode| stress_in(mode, None, 0.5)).unwrap_err().0;
        assert!(problem.contains("'safe' is static"), "{problem}");
        let relaxed = mode_shift(&mission, &params, Kind::Pfet, "nominal", &half_duty(false)).unwrap();
        let stressed = mode_shift(&mission, &params, Kind::Pfet, "nominal", &half_duty(true)).unwrap();
        assert!(stressed.volts > relaxed.volts && relaxed.volts > 0.0, "{relaxed:?} {stressed:?}");
    }
}

#[test]
fn non_finite_prefactor_names_its_step() {
    let text = std::fs::read_to_string(root().join("params/bti_assumed.toml")).unwrap().replacen("gamma = 4.0", "gamma = 500.0", 1);
    let params = Params::load(&written("wild.toml", &text)).unwrap();
    let orbit = Mission::load(&root().join("missions/orbit.toml")).unwrap();
    let problem = mode_shift(&orbit, &params, Kind::Pfet, "nominal", &half_duty(true)).unwrap_err().0;
    assert!(problem.contains("step 1 (nominal)") && problem.contains("not finite"), "{problem}");
}

fn trace_text() -> String {
    std::fs::read_to_string(root().join("tests/cases/traces/dvfs.csv")).unwrap()
}

#[test]
fn trace_value_just_past_each_limit_fails_with_file_line_and_value() {
    let cases = [
        ("10,1.80,85,1,1,0.5", "0,1.80,85,1,1,0.5", "duration_s = 0"),
        ("10,1.80,85,1,1,0.5", "-1e-9,1.80,85,1,1,0.5", "duration_s = -1e-9"),
        ("10,1.80,85,1,1,0.5", "10,0,85,1,1,0.5", "vdd = 0"),
        ("10,1.80,85,1,1,0.5", "10,1.80,125.001,1,1,0.5", "temp = 125.001"),
        ("10,1.80,85,1,1,0.5", "10,1.80,-40.001,1,1,0.5", "temp = -40.001"),
        ("10,1.80,85,1,1,0.5", "10,1.80,85,-1e-9,1,0.5", "clock_hz = -1e-9"),
        ("10,1.80,85,1,1,0.5", "10,1.80,85,1,1.000001,0.5", "activity = 1.000001"),
        ("10,1.80,85,1,1,0.5", "10,1.80,85,1,-0.000001,0.5", "activity = -0.000001"),
        ("10,1.80,85,1,1,0.5", "10,1.80,85,1,1,1.000001", "signal_probability = 1.000001"),
        ("10,1.80,85,1,1,0.5", "10,1.80,85,1,1,-0.000001", "signal_probability = -0.000001"),
        ("10,1.80,85,1,1,0.5", "10,1.80,85,1,1,0.5x", "signal_probability = '0.5x'"),
        ("10,1.80,85,1,1,0.5,false", "10,1.80,85,1,1,0.5,no", "static = 'no'"),
        ("10,1.80,85,1,1,0.5", "10,2.4000001,85,1,1,0.5", "vdd = 2.4000001"),
        ("10,1.80,85,1,1,0.5", "10,1.80,85,1.0000001e10,1,0.5", "clock_hz = 1.0000001e10"),
        ("10,1.80,85,1,1,0.5", "8.000001e15,1.80,85,0,1,0.5", "duration_s = 8.000001e15"),
        ("10,1.80,85,1,1,0.5", "inf,1.80,85,1,1,0.5", "duration_s = inf"),
    ];
    for (index, (from, to, named)) in cases.iter().enumerate() {
        let text = trace_text().replacen(from, to, 1);
        assert_ne!(text, trace_text(), "case {index} changed nothing");
        let path = written(&format!("trace_past_{index}.csv"), &text);
        let problem = Trace::load(&path).expect_err(&format!("case {index} was accepted")).0;
        assert!(problem.contains(&format!("{}:3:", path.display())), "case {index}: {problem}");
        assert!(problem.contains(named), "case {index}: {problem}");
    }
    let edges = trace_text().replacen("10,1.80,85,1,1,0.5", "10,1.80,125,0,0,1", 1).replacen("5,1.30,85,0.2,1,0.5", "5,1.30,-40,0.2,1,0", 1).replacen("4,1.80,85,0,1", "4,2.4,85,1e10,1", 1);
    let trace = Trace::load(&written("trace_edges.csv", &edges)).unwrap();
    assert!(trace.rows[0].mode.is_static(), "a stopped clock follows the static rule");
    assert_eq!((trace.rows[2].mode.temp, trace.rows[2].mode.signal_probability), (-40.0, 0.0));
    assert_eq!((trace.rows[1].mode.vdd, trace.rows[1].mode.clock_hz), (2.4, 1e10));
}

#[test]
fn trace_counts_at_their_limits_load_and_just_past_fail() {
    let header = "duration_s,vdd,temp,clock_hz,activity\n";
    let longest = Trace::load(&written("trace_longest.csv", &format!("{header}4e15,1.80,85,0,1\n4e15,1.30,85,0,1\n"))).unwrap();
    assert_eq!(longest.total_seconds(), 8e15);
    let problem = Trace::load(&written("trace_longest_past.csv", &format!("{header}4e15,1.80,85,0,1\n4.000001e15,1.30,85,0,1\n"))).unwrap_err().0;
    assert!(problem.contains("trace_longest_past.csv:3:") && problem.contains("add up to 8.000001e15 s"), "{problem}");

    // 4e15 s at 4 toggles a second is 1.6e16 cycles exactly
    let counted = Trace::load(&written("trace_cycles.csv", &format!("{header}4e15,1.80,85,4,1\n"))).unwrap();
    assert_eq!(counted.rows.len(), 1);
    let problem = Trace::load(&written("trace_cycles_past.csv", &format!("{header}1,1.80,85,0,1\n4e15,1.80,85,4,1\n"))).unwrap_err().0;
    assert!(problem.contains("trace_cycles_past.csv:3:") && problem.contains("1.6e16"), "{problem}");
}

fn spreadsheet() -> Vec<u8> {
    std::fs::read(root().join("tests/cases/traces/spreadsheet.csv")).unwrap()
}

fn edited(bytes: &[u8], from: &str, to: &str) -> Vec<u8> {
    String::from_utf8(bytes.to_vec()).unwrap().replacen(from, to, 1).into_bytes()
}

#[test]
fn spreadsheet_csv_reads_as_the_plain_trace() {
    assert!(spreadsheet().starts_with(b"\xef\xbb\xbf\"duration_s\"") && spreadsheet().windows(2).any(|pair| pair == b"\r\n"), "the case lost its byte-order mark or its CRLF");
    let plain = Trace::load(&root().join("tests/cases/traces/dvfs.csv")).unwrap();
    let saved = Trace::load(&root().join("tests/cases/traces/spreadsheet.csv")).unwrap();
    let fields = |trace: &Trace| trace.rows.iter().map(|row| (row.seconds, row.mode.clone())).collect::<Vec<_>>();
    assert_eq!(fields(&plain), fields(&saved));
    assert_eq!(saved.rows.iter().map(|row| row.line).collect::<Vec<_>>(), [2, 3, 4]);

    let comma = written("comma.csv", &String::from_utf8(edited(&spreadsheet(), ",nominal", ",\"nominal, full clock\"")).unwrap());
    assert_eq!(Trace::load(&comma).unwrap().rows[0].mode.name, "nominal, full clock");
}

#[test]
fn spreadsheet_csv_still_refuses_bad_columns_and_rows_by_line() {
    let cases = [
        (edited(&spreadsheet(), "\"clock_hz\"", "\"clock\""), ":1: unknown column 'clock'"),
        (edited(&spreadsheet(), "\"mode\"", "\"vdd\""), ":1: column 'vdd' is named twice"),
        (edited(&spreadsheet(), ",\"false\",nominal", ",nominal"), ":2: 7 fields where the header names 8 columns"),
        (edited(&spreadsheet(), "\"4\",1.80", "\"4\",\"1.80 V\""), ":3: vdd = '1.80 V' is not a number"),
        (edited(&spreadsheet(), ",parked", ",\"parked"), ":3: the line holds an odd number of quote marks"),
    ];
    for (index, (bytes, named)) in cases.iter().enumerate() {
        let path = written(&format!("spreadsheet_{index}.csv"), &String::from_utf8(bytes.clone()).unwrap());
        let problem = Trace::load(&path).expect_err(&format!("case {index} was accepted")).0;
        assert!(problem.contains(named), "case {index}: {problem}");
    }
}

#[test]
fn lone_carriage_returns_and_utf16_are_refused_by_line() {
    let old_mac = written("old_mac.csv", &trace_text().replace('\n', "\r"));
    assert!(Trace::load(&old_mac).unwrap_err().0.contains("old_mac.csv:1: a carriage return"));
    let inside = written("inside.csv", &trace_text().replacen("4,1.80,85,0,1,0.5,true,parked", "4,1.80,85,0,1,0.5,true,parked\r5,1.30,85,0.2,1,0.5,false,safe", 1));
    assert!(Trace::load(&inside).unwrap_err().0.contains("inside.csv:4: a carriage return"));
    let utf16: Vec<u8> = "duration_s,vdd,temp,clock_hz,activity\n".encode_utf16().flat_map(|unit| unit.to_le_bytes()).collect();
    let path = written("utf16.csv", "");
    std::fs::write(&path, utf16).unwrap();
    assert!(Trace::load(&path).unwrap_err().0.contains("utf16.csv:1:2: byte 0x00 is not text"));
}

#[test]
fn spreadsheet_truth_values_and_tiny_toggle_rates() {
    let upper = Trace::load(&written("upper.csv", &trace_text().replacen("true,parked", "TRUE,parked", 1).replacen("false,nominal", "False,nominal", 1))).unwrap();
    assert!(upper.rows[1].mode.clock_gated && !upper.rows[0].mode.clock_gated);
    let tiny = written("tiny_rate.csv", &trace_text().replacen("10,1.80,85,1,1,0.5", "10,1.80,85,1e-10,1e-300,0.5", 1));
    assert!(Trace::load(&tiny).unwrap_err().0.contains("tiny_rate.csv:3: activity = 1e-300: clock_hz x activity"));
}

#[test]
fn trace_printout_past_the_switching_limit_names_the_parameters() {
    let path = written("hot.csv", "duration_s,vdd,temp,clock_hz,activity,static\n1e12,2.4,125,0,1,true\n");
    let Err(problem) = kilodaydrift::bti::report::trace(&params(), &path, 0.5, true, 10) else {
        panic!("a shift past 350 mV was printed");
    };
    let problem = problem.0;
    assert!(problem.contains("hot.csv: the NBTI shift reaches") && problem.contains("[nbti] sets a = 2.62e-5"), "{problem}");
    let relaxed = kilodaydrift::bti::report::trace(&params(), &path, 0.5, false, 10).unwrap();
    assert!(relaxed.csv.contains("time_s,nbti_mv,pbti_mv"));
}

#[test]
fn non_utf8_trace_names_its_line() {
    let problem = Trace::load(&root().join("tests/cases/traces/not_utf8.csv")).unwrap_err().0;
    assert!(problem.contains("not_utf8.csv:4:30: byte 0xff is not UTF-8 text"), "{problem}");
}

#[test]
fn garbled_missing_and_mislabelled_traces_fail() {
    assert!(Trace::load(&root().join("tests/cases/traces/absent.csv")).unwrap_err().0.contains("absent.csv"));
    let short = written("short_row.csv", &trace_text().replacen("5,1.30,85,0.2,1,0.5,false,safe", "5,1.30,85", 1));
    assert!(Trace::load(&short).unwrap_err().0.contains(":5: 3 fields"), "{:?}", Trace::load(&short).err());
    let column = written("column.csv", &trace_text().replacen("clock_hz", "clock", 1));
    assert!(Trace::load(&column).unwrap_err().0.contains("unknown column 'clock'"));
    let missing = written("missing.csv", &trace_text().replacen(",activity", "", 1));
    assert!(Trace::load(&missing).is_err());
    let empty = written("empty.csv", "# nothing\n");
    assert!(Trace::load(&empty).unwrap_err().0.contains("no header"));

    let folder = written("dvfs.csv", &trace_text().replacen("true,parked", "true,idle", 1)).parent().unwrap().to_path_buf();
    let mission = std::fs::read_to_string(root().join("tests/cases/traces/dvfs.toml")).unwrap();
    let path = folder.join("dvfs.toml");
    std::fs::write(&path, &mission).unwrap();
    let problem = Mission::load(&path).unwrap_err().0;
    assert!(problem.contains("dvfs.csv:4") && problem.contains("idle"), "{problem}");
    std::fs::write(folder.join("dvfs.csv"), trace_text().replacen("4,1.80,85,0,1,0.5,true,parked", "4,1.80,85,1,1,0.5,false,parked", 1)).unwrap();
    let problem = Mission::load(&path).unwrap_err().0;
    assert!(problem.contains("dvfs.csv:4") && problem.contains("static"), "{problem}");
    std::fs::write(&path, mission.replacen("trace = \"dvfs.csv\"", "trace = \"dvfs.csv\"\nramp_seconds = 1.0", 1)).unwrap();
    assert!(Mission::load(&path).unwrap_err().0.contains("never both"));
}

#[test]
fn instants_of_the_trace_are_cycle_bottoms() {
    let params = params();
    let mission = Mission::load(&root().join("tests/cases/traces/dvfs.toml")).unwrap();
    let written_out = schedule(&mission, &params.nbti, &half_duty(true), 1).unwrap();
    assert_eq!(written_out.total_seconds(), 19.0);
    let instant = written_out.instant_at(3.7).unwrap();
    assert_eq!(instant, Instant { repetition: 0, piece: 0, at: kilodaydrift::bti::schedule::At::Cycles(3.0) });
    assert!(written_out.instant_at(19.5).is_err());
}

#[test]
fn trace_printout_says_assumed_and_matches_equation_three() {
    let params = params();
    let run = kilodaydrift::bti::report::trace(&params, &root().join("tests/cases/traces/dvfs.csv"), 0.5, true, 20).unwrap();
    assert!(run.csv.contains("The parameters are assumed") && run.svg.contains("assumed BTI parameters"), "{}", run.csv);
    // the bottom after the tenth 1 s cycle at 1.80 V and 85 C
    let row = run.csv.lines().find(|line| line.starts_with("1.000000e1,")).expect("a row at 10 s");
    let fields: Vec<f64> = row.split(',').map(|field| field.parse().unwrap()).collect();
    let nbti = prefactor(&params.nbti, 1.8, 85.0).unwrap() * ac_stress(params.nbti.n, 0.5, 10) * 1e3;
    let pbti = prefactor(&params.pbti, 1.8, 85.0).unwrap() * ac_stress(params.pbti.n, 0.5, 10) * 1e3;
    assert!((fields[1] - nbti).abs() < 1e-6 && (fields[2] - pbti).abs() < 1e-6, "{row}: {nbti} {pbti}");
    assert!(kilodaydrift::bti::report::trace(&params, &root().join("tests/cases/traces/absent.csv"), 0.5, true, 20).is_err());
    assert!(kilodaydrift::bti::report::trace(&params, &root().join("tests/cases/traces/dvfs.csv"), 1.5, true, 20).is_err());
}

#[test]
fn cycle_count_of_the_paper() {
    let text = kilodaydrift::bti::report::cycles_text(5.0, 1e9, 0.05).unwrap();
    assert!(text.contains("m = 7.884e15") && text.contains("(7884000000000000)"), "{text}");
    assert!(kilodaydrift::bti::report::cycles_text(5.0, 1e9, 0.0).is_err());
}

#[test]
fn dc_stress_into_a_ramp_after_five_years_does_not_rise() {
    // the first nanoseconds of the ramp into safe mode lie 1.5768e8 s from the start, where a
    // time step rounds to 3e-8 s; the safe mode must still start from the nominal shift and fall
    let params = params();
    let hold = Mission::load(&root().join("missions/hold.toml")).unwrap();
    let everywhere = |_: &Mode| Ok(Stress::Dc);
    let nominal = mode_shift(&hold, &params, Kind::Pfet, "nominal", &everywhere).unwrap();
    let safe = mode_shift(&hold, &params, Kind::Pfet, "safe", &everywhere).unwrap();
    assert_eq!((safe.volts, safe.seconds), (nominal.volts, 157680000.0), "{nominal:?} {safe:?}");
}

#[test]
fn entry_after_a_step_that_ends_in_stress() {
    // 1.5 cycles of a 2e5 s clock at 1.60 V end with a stress pulse, and the 1.30 V step that follows
    // is entered at 3e5 s. 1 / 5e-6 is 199999.99999999997 s, so the entry lay 2e-16 cycles past the
    // pulse's end, and with n = 0.2 that read 7e-4 of the pulse as recovered. By hand at 3e5 s:
    // K(1.6) (3e5^0.2 - 2e5^0.2 + 1e5^0.2) with the pfet stressed at duty 0.5.
    let params = params();
    let modes = "[modes.fast]\nvdd = 1.6\ntemp = 125.0\nclock_hz = 5e-6\nactivity = 1.0\n[modes.safe]\nvdd = 1.3\ntemp = 125.0\nclock_hz = 5e-6\nactivity = 1.0\n";
    let path = written("ends_in_stress.toml", &format!("name = \"x\"\n{modes}[schedule]\ntotal_seconds = 6e5\nramp_seconds = 0.0\n[[schedule.step]]\nmode = \"fast\"\nseconds = 3e5\n[[schedule.step]]\nmode = \"safe\"\nseconds = 3e5\n"));
    let mission = Mission::load(&path).unwrap();
    let mechanism = Kind::Pfet.mechanism(&params);
    let written_out = schedule(&mission, mechanism, &half_duty(false), 1).unwrap();
    let k = prefactor(mechanism, 1.6, 125.0).unwrap();
    let hand = k * (3e5f64.powf(0.2) - 2e5f64.powf(0.2) + 1e5f64.powf(0.2));
    for (piece, at) in [(1, Instant { repetition: 0, piece: 1, at: kilodaydrift::bti::schedule::At::Seconds(0.0) }), (0, Instant { repetition: 0, piece: 0, at: kilodaydrift::bti::schedule::At::Seconds(3e5) })] {
        let found = written_out.shift(mechanism.n, &at, true).unwrap();
        assert!(relative(found, hand) < 1e-12, "piece {piece}: {found} against {hand}");
    }
}

#[test]
fn trains_against_the_hurwitz_zeta_to_the_papers_cycle_count() {
    // tests/cases/sums/train_sums.csv holds the sum of j^n - (j - d)^n over j = 1..m at 60 digits,
    // from Hurwitz zeta values, for m up to 7.884e15; the engine's train sum and a one-piece
    // schedule read at its last bottom must each agree to 1e-9
    use kilodaydrift::bti::schedule::{At, Piece, Schedule};
    let text = std::fs::read_to_string(root().join("tests/cases/sums/train_sums.csv")).unwrap();
    let mut failures = Vec::new();
    let mut rows = 0;
    for line in text.lines().filter(|line| !line.starts_with('#') && !line.starts_with("n,")) {
        let fields: Vec<f64> = line.split(',').map(|field| field.parse().unwrap()).collect();
        let [n, duty, cycles, exact] = fields[..] else { panic!("{line}") };
        let summed = kilodaydrift::bti::sums::train_sum(n, duty, 1.0, cycles);
        let piece = Piece { start: 0.0, end: cycles, k: 1.0, stress: Stress::Ac { period: 1.0, duty }, mode: 0, ramp: false, phase: 0.0, label: "train".into() };
        let written_out = Schedule { first: vec![piece], pattern: vec![], period: cycles, repetitions: 1, tail: vec![] };
        let bottom = written_out.shift(n, &Instant { repetition: 0, piece: 0, at: At::Cycles(cycles) }, true).unwrap();
        for (what, value) in [("train sum", summed), ("schedule", bottom)] {
            if relative(value, exact) > 1e-9 {
                failures.push(format!("n {n} duty {duty} m {cycles}: {what} {value:.15e} against {exact:.15e}"));
            }
        }
        rows += 1;
    }
    assert_eq!(rows, 132);
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}
