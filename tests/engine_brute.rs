use std::path::{Path, PathBuf};

use kilodaydrift::bti::schedule::{At, Instant, Piece, Schedule, Stress};
use kilodaydrift::bti::stress::{largest_in, mode_shift, schedule, stress_in};
use kilodaydrift::bti::sums::{duty_stress, train_sum};
use kilodaydrift::bti::{Kind, Mechanism, Params, BOLTZMANN_EV_PER_K};
use kilodaydrift::mission::{Mission, Mode};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn params() -> Params {
    Params::load(&root().join("params/bti_assumed.toml")).unwrap()
}

fn written(name: &str, text: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("kilodaydrift-brute-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs()
}

// EVERY PULSE

#[derive(Clone, Copy, Debug)]
struct Pulse {
    k: f64,
    start: f64,
    end: f64,
}

fn difference(n: f64, width: f64, x: f64) -> f64 {
    if width <= 0.0 {
        return 0.0;
    }
    -x.powf(n) * (n * (-width / x).ln_1p()).exp_m1()
}

/// Every pulse begun before t, added with compensation.
fn brute(pulses: &[Pulse], n: f64, time: f64) -> f64 {
    let (mut sum, mut carry) = (0.0f64, 0.0f64);
    for pulse in pulses.iter().filter(|pulse| pulse.start < time) {
        let value = if time <= pulse.end { pulse.k * (time - pulse.start).powf(n) } else { pulse.k * difference(n, pulse.end - pulse.start, time - pulse.start) };
        let total = sum + value;
        carry += if sum.abs() >= value.abs() { (sum - total) + value } else { (value - total) + sum };
        sum = total;
    }
    sum + carry
}

fn prefactor(mechanism: &Mechanism, vdd: f64, temp: f64) -> f64 {
    mechanism.a * (mechanism.gamma * vdd - mechanism.ea / (BOLTZMANN_EV_PER_K * (temp + 273.15))).exp()
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Drive {
    Relaxed,
    Dc,
    Ac(f64, f64),
}

#[derive(Clone, Debug)]
struct Stretch {
    mode: usize,
    start: f64,
    end: f64,
    stress: Drive,
    bottoms: Vec<f64>, // cycle ends inside the stretch
}

fn drive(mode: &Mode, duty: f64, held: bool) -> Drive {
    if mode.clock_gated || mode.clock_hz * mode.activity == 0.0 {
        return if held { Drive::Dc } else { Drive::Relaxed };
    }
    match duty {
        0.0 => Drive::Relaxed,
        1.0 => Drive::Dc,
        _ => Drive::Ac(1.0 / (mode.clock_hz * mode.activity), duty),
    }
}

/// The pulses of one stretch, with the clock already `phase` cycles into a cycle at its start.
/// Returns the phase at its end and the cycle ends inside it.
fn push_train(pulses: &mut Vec<Pulse>, k: f64, start: f64, end: f64, stress: Drive, phase: f64) -> (f64, Vec<f64>) {
    let (period, duty) = match stress {
        Drive::Relaxed => return (0.0, Vec::new()),
        Drive::Dc => {
            pulses.push(Pulse { k, start, end });
            return (0.0, Vec::new());
        }
        Drive::Ac(period, duty) => (period, duty),
    };
    let slack = 1e-9 * period;
    let mut bottoms = Vec::new();
    if phase > 0.0 && phase < duty {
        pulses.push(Pulse { k, start, end: (start + (duty - phase) * period).min(end) });
    }
    let first = if phase > 0.0 { start + (1.0 - phase) * period } else { start };
    if phase > 0.0 && first <= end + slack {
        bottoms.push(first);
    }
    let mut index = 0.0;
    loop {
        let from = first + index * period;
        if from >= end - slack {
            break;
        }
        pulses.push(Pulse { k, start: from, end: (from + duty * period).min(end) });
        if from + period <= end + slack {
            bottoms.push(from + period);
        }
        index += 1.0;
    }
    let cycles = phase + (end - start) / period;
    let next = cycles - cycles.round();
    (if next.abs() < 1e-9 { 0.0 } else { cycles - cycles.floor() }, bottoms)
}

/// Every pulse of a stepped mission, written from the mission file alone. The clock runs on
/// through consecutive AC stretches of one repetition and starts again with each repetition.
fn mission_pulses(mission: &Mission, mechanism: &Mechanism, duty: f64, held: bool, segments: usize) -> (Vec<Pulse>, Vec<Stretch>) {
    let period: f64 = mission.pattern.iter().map(|step| step.seconds).sum();
    let total = mission.total_seconds;
    let mut pulses = Vec::new();
    let mut stretches = Vec::new();
    let mut repetition = 0usize;
    'outer: loop {
        let mut offset = 0.0;
        let mut phase = 0.0;
        for (index, step) in mission.pattern.iter().enumerate() {
            let start = repetition as f64 * period + offset;
            if start >= total {
                break 'outer;
            }
            let end = (start + step.seconds).min(total);
            let mode = &mission.modes[step.mode];
            let before = &mission.modes[mission.pattern[(index + mission.pattern.len() - 1) % mission.pattern.len()].mode];
            let stress = drive(mode, duty, held);
            let mut parts = Vec::new();
            let mut main = start;
            if mission.ramp_seconds > 0.0 && (repetition > 0 || index > 0) && before.vdd != mode.vdd {
                let share = mission.ramp_seconds / segments as f64;
                for segment in 0..segments {
                    let vdd = before.vdd + (mode.vdd - before.vdd) * (segment as f64 + 0.5) / segments as f64;
                    let from = start + share * segment as f64;
                    if from >= end {
                        break;
                    }
                    parts.push((vdd, from, (from + share).min(end)));
                }
                main = start + mission.ramp_seconds;
            }
            if main < end {
                parts.push((mode.vdd, main, end));
            }
            for (vdd, from, to) in parts {
                let (next, bottoms) = push_train(&mut pulses, prefactor(mechanism, vdd, mode.temp), from, to, stress, phase);
                phase = next;
                stretches.push(Stretch { mode: step.mode, start: from, end: to, stress, bottoms });
            }
            offset += step.seconds;
        }
        repetition += 1;
    }
    (pulses, stretches)
}

/// The largest shift of a mode from `window` on: the instants it is entered, every cycle bottom of
/// its AC stretches, and 400 points across each static stretch.
fn brute_largest(pulses: &[Pulse], stretches: &[Stretch], n: f64, target: usize, window: f64) -> (f64, f64) {
    let mut best = (f64::NEG_INFINITY, 0.0);
    let mut try_at = |time: f64| {
        if time < window {
            return;
        }
        let value = brute(pulses, n, time);
        if value > best.0 {
            best = (value, time);
        }
    };
    for (index, stretch) in stretches.iter().enumerate() {
        if stretch.mode != target || stretch.end <= window {
            continue;
        }
        if index == 0 || stretches[index - 1].mode != target {
            try_at(stretch.start);
        }
        match stretch.stress {
            Drive::Ac(..) => stretch.bottoms.iter().for_each(|time| try_at(*time)),
            _ => (0..=400).for_each(|step| try_at(stretch.start + (stretch.end - stretch.start) * step as f64 / 400.0)),
        }
    }
    best
}

fn held_duty(duty: f64, held: bool) -> impl Fn(&Mode) -> kilodaydrift::Result<Stress> {
    move |mode: &Mode| stress_in(mode, Some(held), duty)
}

const THREE_MODES: &str = r#"name = "three"

[modes.fast]
vdd = 1.80
temp = 85.0
clock_hz = 2.0
activity = 0.5

[modes.slow]
vdd = 1.30
temp = 25.0
clock_hz = 0.5
activity = 1.0

[modes.parked]
vdd = 1.60
temp = 100.0
clock_hz = 0.0
activity = 0.0

[schedule]
total_seconds = TOTAL
ramp_seconds = RAMP
STEPS
"#;

fn three(name: &str, total: f64, ramp: f64, steps: &[(&str, f64)]) -> Mission {
    let steps: String = steps.iter().map(|(mode, seconds)| format!("\n[[schedule.step]]\nmode = \"{mode}\"\nseconds = {seconds:?}\n")).collect();
    let text = THREE_MODES.replace("TOTAL", &format!("{total:?}")).replace("RAMP", &format!("{ramp:?}")).replace("STEPS", &steps);
    Mission::load(&written(name, &text)).unwrap()
}

/// The engine against every pulse, for every mode, both mechanisms, three duties and both held states.
fn check_mission(mission: &Mission, label: &str) -> Vec<String> {
    let params = params();
    let mut failures = Vec::new();
    let period: f64 = mission.pattern.iter().map(|step| step.seconds).sum();
    let window = (mission.total_seconds - period).max(0.0);
    for kind in [Kind::Pfet, Kind::Nfet] {
        let mechanism = kind.mechanism(&params);
        for duty in [0.3, 0.5, 0.97] {
            for held in [true, false] {
                for (target, mode) in mission.modes.iter().enumerate() {
                    let (_, stretches) = mission_pulses(mission, mechanism, duty, held, 1);
                    if !stretches.iter().any(|stretch| stretch.mode == target && stretch.end > window) {
                        continue;
                    }
                    let found = match mode_shift(mission, &params, kind, &mode.name, &held_duty(duty, held)) {
                        Ok(found) => found,
                        Err(problem) => {
                            failures.push(format!("{label} {kind:?} duty {duty} held {held} {}: error {}", mode.name, problem.0));
                            continue;
                        }
                    };
                    let (pulses, stretches) = mission_pulses(mission, mechanism, duty, held, found.ramp_segments.max(1));
                    let (volts, seconds) = brute_largest(&pulses, &stretches, mechanism.n, target, window);
                    if relative(found.volts, volts) > 1e-6 || (found.seconds - seconds).abs() > 1e-6 * seconds.max(1.0) {
                        failures.push(format!("{label} {kind:?} duty {duty} held {held} {}: engine {:.12e} V at {} s, every pulse {volts:.12e} V at {seconds} s", mode.name, found.volts, found.seconds));
                    }
                }
            }
        }
    }
    failures
}

fn report(failures: Vec<String>) {
    assert!(failures.is_empty(), "{} failures:\n{}", failures.len(), failures.join("\n"));
}

// MISSIONS AGAINST EVERY PULSE

#[test]
fn three_step_mission_with_a_cut_tail() {
    report(check_mission(&three("cut_tail.toml", 38.75, 0.0, &[("fast", 7.5), ("slow", 5.0), ("parked", 3.0)]), "cut tail"));
}

#[test]
fn total_an_exact_multiple_of_the_pattern() {
    report(check_mission(&three("exact.toml", 31.0, 0.0, &[("fast", 7.5), ("slow", 5.0), ("parked", 3.0)]), "exact"));
}

#[test]
fn mission_shorter_than_one_pattern() {
    report(check_mission(&three("short.toml", 10.0, 0.0, &[("fast", 7.5), ("slow", 5.0), ("parked", 3.0)]), "short"));
}

#[test]
fn pattern_of_one_step() {
    report(check_mission(&three("one_step.toml", 35.5, 0.0, &[("fast", 10.0)]), "one step"));
}

#[test]
fn few_repetitions_through_the_repetition_sum() {
    let mut failures = Vec::new();
    for patterns in [11.0, 11.5, 12.0, 13.7, 40.2] {
        let mission = three(&format!("few_{patterns}.toml"), patterns * 15.5, 0.0, &[("fast", 7.5), ("slow", 5.0), ("parked", 3.0)]);
        failures.extend(check_mission(&mission, &format!("{patterns} patterns")));
    }
    report(failures);
}

#[test]
fn periods_longer_than_their_step() {
    // the slow mode's 2 s period is longer than its 1.5 s step
    let mut failures = Vec::new();
    for patterns in [3.3, 14.6] {
        let mission = three(&format!("long_period_{patterns}.toml"), patterns * 4.75, 0.0, &[("fast", 3.25), ("slow", 1.5)]);
        failures.extend(check_mission(&mission, &format!("long period {patterns}")));
    }
    report(failures);
}

#[test]
fn same_mode_across_the_repetition_boundary() {
    // the last step ends 0.25 into a cycle of duty 0.3, inside a pulse, and the pattern starts again in the same mode
    let mut failures = Vec::new();
    for patterns in [2.0, 3.5] {
        let mission = three(&format!("boundary_{patterns}.toml"), patterns * 13.25, 0.0, &[("fast", 2.0), ("slow", 5.0), ("fast", 6.25)]);
        failures.extend(check_mission(&mission, &format!("boundary {patterns}")));
    }
    report(failures);
}

#[test]
fn ramped_missions() {
    let mut failures = Vec::new();
    for patterns in [2.4, 12.6] {
        let mission = three(&format!("ramped_{patterns}.toml"), patterns * 15.5, 0.375, &[("fast", 7.5), ("slow", 5.0), ("parked", 3.0)]);
        failures.extend(check_mission(&mission, &format!("ramped {patterns}")));
    }
    report(failures);
}

#[test]
fn fixed_ramp_count_against_every_pulse() {
    let params = params();
    let mission = three("fixed_ramp.toml", 12.6 * 15.5, 0.375, &[("fast", 7.5), ("slow", 5.0), ("parked", 3.0)]);
    let mut failures = Vec::new();
    for kind in [Kind::Pfet, Kind::Nfet] {
        let mechanism = kind.mechanism(&params);
        let written_out = schedule(&mission, mechanism, &held_duty(0.3, true), 8).unwrap();
        let (pulses, stretches) = mission_pulses(&mission, mechanism, 0.3, true, 8);
        for (target, mode) in mission.modes.iter().enumerate() {
            let found = largest_in(&written_out, mechanism.n, target).unwrap();
            let (volts, seconds) = brute_largest(&pulses, &stretches, mechanism.n, target, mission.total_seconds - 15.5);
            if relative(found.volts, volts) > 1e-6 || (found.seconds - seconds).abs() > 1e-6 {
                failures.push(format!("{kind:?} {}: engine {:.12e} at {}, every pulse {volts:.12e} at {seconds}", mode.name, found.volts, found.seconds));
            }
        }
    }
    report(failures);
}

#[test]
fn trace_rows_of_one_mode_carry_the_clock() {
    // 6.5 nominal cycles end at the top of a pulse, and the next nominal row carries on from there
    let trace = "duration_s,vdd,temp,clock_hz,activity,signal_probability,static,mode\n6.5,1.80,85,1,1,0.5,false,nominal\n2.25,1.75,85,1,1,0.5,false,nominal\n4,1.30,85,0.2,1,0.5,false,safe\n";
    let folder = written("carry.csv", trace).parent().unwrap().to_path_buf();
    let mission = std::fs::read_to_string(root().join("tests/cases/traces/dvfs.toml")).unwrap().replacen("trace = \"dvfs.csv\"", "trace = \"carry.csv\"", 1);
    std::fs::write(folder.join("carry.toml"), mission).unwrap();
    let mission = Mission::load(&folder.join("carry.toml")).unwrap();
    let params = params();
    let mechanism = &params.nbti;
    let (k1, k2) = (prefactor(mechanism, 1.8, 85.0), prefactor(mechanism, 1.75, 85.0));
    let mut pulses: Vec<Pulse> = (0..7).map(|start| Pulse { k: k1, start: start as f64, end: start as f64 + 0.5 }).collect();
    pulses.extend([Pulse { k: k2, start: 7.0, end: 7.5 }, Pulse { k: k2, start: 8.0, end: 8.5 }]);
    let bottoms = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0];
    let (volts, seconds) = bottoms.iter().map(|time| (brute(&pulses, mechanism.n, *time), *time)).fold((0.0, 0.0), |best, next| if next.0 > best.0 { next } else { best });
    let found = mode_shift(&mission, &params, Kind::Pfet, "nominal", &held_duty(0.5, true)).unwrap();
    assert!(relative(found.volts, volts) < 1e-12 && found.seconds == seconds, "{found:?}: every pulse gives {volts} at {seconds} s");
}

// ROUNDING AT THE EDGE OF A PULSE

fn piece(start: f64, end: f64, stress: Stress) -> Piece {
    Piece { start, end, k: 1.0, stress, mode: 0, ramp: false, phase: 0.0, label: format!("piece from {start} s") }
}

fn one_piece(end: f64, stress: Stress) -> Schedule {
    Schedule { first: vec![piece(0.0, end, stress)], pattern: vec![], period: end, repetitions: 1, tail: vec![] }
}

#[test]
fn bottoms_past_two_to_the_52_and_with_duty_near_zero() {
    // u - duty rounds back up to u at the paper's 7.884e15 cycles (between 2^52 and 2^53) and at a duty of 2e-7 near 3e10
    let period = 2e-8;
    let paper = one_piece(7.884e15 * period, Stress::Ac { period, duty: 0.5 });
    let end = paper.first[0].cycles().0;
    for at in [end, end - 1.0, 5e15, 5e15 + 1.0] {
        let shift = paper.shift(0.2, &Instant { repetition: 0, piece: 0, at: At::Cycles(at) }, true).unwrap();
        assert!(relative(shift, duty_stress(0.2, 0.5, period, at)) < 1e-9, "bottom {at}: {shift}");
    }
    let rare = one_piece(4e10, Stress::Ac { period: 1.0, duty: 2e-7 });
    for at in [1.0, 3e6, 3e10, 3e10 + 1.0] {
        let shift = rare.shift(0.2, &Instant { repetition: 0, piece: 0, at: At::Cycles(at) }, true).unwrap();
        assert!(relative(shift, train_sum(0.2, 2e-7, 1.0, at)) < 1e-9, "bottom {at}: {shift}");
    }
}

#[test]
fn time_just_before_a_pulse_ends() {
    let schedule = one_piece(2000.0, Stress::Ac { period: 1.0, duty: 0.3 });
    let time = 1000.3f64.next_down();
    let shift = schedule.shift(0.2, &Instant { repetition: 0, piece: 0, at: At::Seconds(time) }, true).unwrap();
    let expected = train_sum(0.2, 0.3, time - 999.0, 1000.0) + (time - 1000.0).powf(0.2);
    assert!(relative(shift, expected) < 1e-12, "{shift} {expected}");
}

#[test]
fn paper_rate_for_five_years() {
    let text = std::fs::read_to_string(root().join("missions/hold.toml")).unwrap().replacen("clock_hz = 50e6\nactivity = 0.1\nstatic = true", "clock_hz = 1e9\nactivity = 0.05", 1);
    let mission = Mission::load(&written("paper_rate.toml", &text)).unwrap();
    let params = params();
    let found = mode_shift(&mission, &params, Kind::Pfet, "nominal", &held_duty(0.5, true)).unwrap();
    let expected = prefactor(&params.nbti, 1.8, 85.0) * duty_stress(params.nbti.n, 0.5, 2e-8, 7.884e15);
    assert!(relative(found.volts, expected) < 1e-6, "{found:?} against {expected}");
}

#[test]
fn orbit_with_a_rarely_high_net() {
    // a nominal duty of 1e-7 adds almost nothing to what the safe mode's duty of 0.5 gives
    let shipped = std::fs::read_to_string(root().join("missions/orbit.toml")).unwrap();
    let stress = |mode: &Mode| stress_in(mode, Some(true), mode.signal_probability);
    let at = |probability: &str| {
        let mission = Mission::load(&written(&format!("rare_{probability}.toml"), &shipped.replacen("activity = 0.1\n", &format!("activity = 0.1\nsignal_probability = {probability}\n"), 1))).unwrap();
        mode_shift(&mission, &params(), Kind::Nfet, "nominal", &stress).unwrap().volts
    };
    let (never, rare) = (at("0.0"), at("1e-7"));
    assert!(rare > never && rare < never * (1.0 + 1e-4), "{never} {rare}");
}

#[test]
fn orbit_steps_hold_whole_cycles() {
    let params = params();
    let orbit = Mission::load(&root().join("missions/orbit.toml")).unwrap();
    for segments in [1, 2] {
        let written_out = schedule(&orbit, &params.nbti, &held_duty(0.5, true), segments).unwrap();
        for piece in written_out.pattern.iter().filter(|piece| matches!(piece.stress, Stress::Ac { .. })) {
            assert_eq!((piece.phase, piece.cycles().1), (0.0, 0.0), "{}: phase {} and cycles {:?}", piece.label, piece.phase, piece.cycles());
        }
    }
}

// MESSAGES AND COUNTS

#[test]
fn ramp_between_equal_supplies_reports_no_segments() {
    let text = THREE_MODES.replace("vdd = 1.30", "vdd = 1.80").replace("vdd = 1.60", "vdd = 1.80").replace("TOTAL", "46.5").replace("RAMP", "0.4").replace("STEPS", "\n[[schedule.step]]\nmode = \"fast\"\nseconds = 7.5\n\n[[schedule.step]]\nmode = \"slow\"\nseconds = 8.0\n");
    let mission = Mission::load(&written("equal_ramp.toml", &text)).unwrap();
    let found = mode_shift(&mission, &params(), Kind::Pfet, "slow", &held_duty(0.5, true)).unwrap();
    assert_eq!(found.ramp_segments, 0, "{found:?}");
}

#[test]
fn mode_absent_from_the_last_pattern_is_named() {
    let mission = three("absent.toml", 9.0, 0.0, &[("fast", 7.5), ("slow", 5.0), ("parked", 3.0)]);
    let problem = mode_shift(&mission, &params(), Kind::Pfet, "parked", &held_duty(0.5, true)).unwrap_err().0;
    assert!(problem.contains("absent.toml") && problem.contains("'parked'"), "{problem}");
}

#[test]
fn mission_trace_without_a_mode_column_fails_on_its_row() {
    let path = written("plain.csv", "duration_s,vdd,temp,clock_hz,activity\n10,1.8,85,1,1\n");
    std::fs::write(path.with_file_name("plain.toml"), std::fs::read_to_string(root().join("tests/cases/traces/dvfs.toml")).unwrap().replacen("trace = \"dvfs.csv\"", "trace = \"plain.csv\"", 1)).unwrap();
    let problem = Mission::load(&path.with_file_name("plain.toml")).unwrap_err().0;
    assert!(problem.contains("plain.csv:2") && problem.contains("mode column"), "{problem}");
}

// SUMS AND SCHEDULES AT ANY TIME

#[test]
fn train_sum_against_every_term_at_extreme_exponents_and_duties() {
    let mut failures = Vec::new();
    for n in [0.01, 0.18, 0.5, 0.99] {
        for d in [1e-9, 1e-3, 0.5, 1.0 - 1e-9] {
            for offset in [0.0, 0.37, 1.0, 30.9, 31.0, 32.5, 99.25, 1e6 + 0.5] {
                let first = d + offset;
                for count in [1.0, 2.0, 31.0, 32.0, 33.0, 34.0, 41.0, 1000.0, 100_000.0] {
                    let (mut sum, mut carry) = (0.0f64, 0.0f64);
                    for index in 0..count as usize {
                        let value = difference(n, d, first + index as f64);
                        let total = sum + value;
                        carry += if sum.abs() >= value.abs() { (sum - total) + value } else { (value - total) + sum };
                        sum = total;
                    }
                    let closed = train_sum(n, d, first, count);
                    if !(relative(closed, sum + carry) < 1e-10) {
                        failures.push(format!("n {n} d {d} first {first} count {count}: {closed:e} against {:e}", sum + carry));
                    }
                }
            }
        }
    }
    report(failures);
}

/// Every pulse of a schedule by repetition, with times from the start of its repetition.
fn pulses_of(schedule: &Schedule) -> Vec<(usize, Pulse)> {
    let mut pulses = Vec::new();
    for repetition in 0..=schedule.last_repetition() {
        for piece in schedule.pieces(repetition) {
            let stress = match piece.stress {
                Stress::Relaxed => Drive::Relaxed,
                Stress::Dc => Drive::Dc,
                Stress::Ac { period, duty } => Drive::Ac(period, duty),
            };
            let mut own = Vec::new();
            push_train(&mut own, piece.k, piece.start, piece.end, stress, piece.phase);
            pulses.extend(own.into_iter().map(|pulse| (repetition, pulse)));
        }
    }
    pulses
}

/// Seconds drawn anywhere in a schedule, inside pulses and cut cycles too, against every pulse.
fn check_every_time(schedule: &Schedule, n: f64, count: usize, label: &str) -> Vec<String> {
    let pulses = pulses_of(schedule);
    let total = schedule.total_seconds();
    let mut failures = Vec::new();
    let mut seed = 0x2545f4914f6cdd1du64;
    for _ in 0..count {
        seed ^= seed << 13;
        seed ^= seed >> 7;
        seed ^= seed << 17;
        let time = total * (seed >> 11) as f64 / (1u64 << 53) as f64;
        let repetition = ((time / schedule.period).floor() as usize).min(schedule.last_repetition());
        let offset = time - repetition as f64 * schedule.period;
        let pieces = schedule.pieces(repetition);
        let Some(index) = pieces.iter().rposition(|piece| piece.start <= offset) else { continue };
        let instant = Instant { repetition, piece: index, at: At::Seconds(offset - pieces[index].start) };
        // each pulse moved to its distance before the drawn time, counted in whole repetitions
        let seen: Vec<Pulse> = pulses
            .iter()
            .filter(|(older, _)| *older <= repetition)
            .map(|(older, pulse)| {
                let back = (repetition - older) as f64 * schedule.period;
                Pulse { k: pulse.k, start: (pulse.start - offset) - back, end: (pulse.end - offset) - back }
            })
            .collect();
        let expected = brute(&seen, n, 0.0);
        for periodic in [false, true] {
            match schedule.shift(n, &instant, periodic) {
                Ok(got) if relative(got, expected) < if periodic { 1e-6 } else { 1e-12 } => {}
                Ok(got) => failures.push(format!("{label} t {time} {instant:?} periodic {periodic}: {got:.12e} against {expected:.12e}")),
                Err(problem) => failures.push(format!("{label} t {time} {instant:?} periodic {periodic}: error {}", problem.0)),
            }
        }
    }
    failures
}

#[test]
fn shift_inside_pulses_and_cut_cycles_equals_every_pulse() {
    let with = |start: f64, end: f64, k: f64, stress: Stress| Piece { k, ..piece(start, end, stress) };
    // a cut last cycle shorter than the duty, DC, relaxed, then AC whose cut is longer than the duty
    let mut first = vec![
        with(0.0, 7.3, 1.0, Stress::Ac { period: 1.0, duty: 0.4 }),
        with(7.3, 9.0, 0.5, Stress::Dc),
        with(9.0, 11.0, 0.0, Stress::Relaxed),
        with(11.0, 14.9, 2.0, Stress::Ac { period: 0.5, duty: 0.3 }),
        with(14.9, 16.2, 1.5, Stress::Ac { period: 0.8, duty: 0.6 }),
    ];
    kilodaydrift::bti::schedule::carry_phase(&mut first);
    assert!(first[4].phase > 0.0, "the last piece starts inside a cycle");
    let mut failures = Vec::new();
    let single = Schedule { first: first.clone(), pattern: vec![], period: 16.2, repetitions: 1, tail: vec![] };
    failures.extend(check_every_time(&single, 0.2, 400, "single"));
    let tail = vec![with(0.0, 5.55, 1.0, Stress::Ac { period: 1.0, duty: 0.4 })];
    let repeated = Schedule { first: first.clone(), pattern: first, period: 16.2, repetitions: 25, tail };
    failures.extend(check_every_time(&repeated, 0.2, 400, "repeated"));
    report(failures);
}

#[test]
fn repetition_sum_within_its_tolerance_for_small_n_and_wide_pulses() {
    let mut worst = (0.0, String::new());
    for n in [0.003, 0.01, 0.05, 0.2] {
        for width in [0.5, 0.95, 0.99, 0.999] {
            for at_end in [false, true] {
                let pattern = if at_end {
                    vec![piece(0.0, 1.0 - width, Stress::Relaxed), piece(1.0 - width, 1.0, Stress::Dc)]
                } else {
                    vec![piece(0.0, width, Stress::Dc), piece(width, 1.0, Stress::Relaxed)]
                };
                let schedule = Schedule { first: pattern.clone(), pattern: pattern.clone(), period: 1.0, repetitions: 200, tail: vec![] };
                for repetition in [11usize, 12, 15, 30, 199] {
                    for (index, piece) in pattern.iter().enumerate() {
                        for fraction in [0.0, 1e-6, 0.01, 0.5, 1.0] {
                            let instant = Instant { repetition, piece: index, at: At::Seconds(fraction * (piece.end - piece.start)) };
                            let direct = schedule.shift(n, &instant, false).unwrap();
                            let periodic = schedule.shift(n, &instant, true).unwrap();
                            let error = relative(periodic, direct);
                            if error > worst.0 {
                                worst = (error, format!("n {n} width {width} at_end {at_end} {instant:?}: {periodic:.12e} against {direct:.12e}"));
                            }
                        }
                    }
                }
            }
        }
    }
    assert!(worst.0 < 1e-6, "worst {:e} {}", worst.0, worst.1);
}

// LOADERS

#[test]
fn non_finite_mission_values_fail_on_their_line() {
    let hold = std::fs::read_to_string(root().join("missions/hold.toml")).unwrap();
    let cases = [
        ("vdd = 1.30", "vdd = nan"),
        ("vdd = 1.30", "vdd = inf"),
        ("temp = 85.0\nclock_hz = 10e6", "temp = nan\nclock_hz = 10e6"),
        ("clock_hz = 10e6", "clock_hz = inf"),
        ("activity = 0.02", "activity = nan"),
        ("activity = 0.02", "activity = 0.02\nsignal_probability = nan"),
        ("seconds = 10.0", "seconds = inf"),
        ("seconds = 10.0", "seconds = nan"),
        ("total_seconds = 157680010.0", "total_seconds = inf"),
        ("total_seconds = 157680010.0", "total_seconds = nan"),
        ("ramp_seconds = 100e-6", "ramp_seconds = nan"),
        ("ramp_seconds = 100e-6", "ramp_seconds = inf"),
    ];
    let mut failures = Vec::new();
    for (index, (from, to)) in cases.iter().enumerate() {
        let text = hold.replacen(from, to, 1);
        let changed = to.lines().find(|line| !from.lines().any(|old| old == *line)).unwrap();
        let line = text.lines().position(|line| line.starts_with(changed)).unwrap() + 1;
        let path = written(&format!("non_finite_{index}.toml"), &text);
        match Mission::load(&path) {
            Ok(_) => failures.push(format!("'{changed}' was accepted")),
            Err(problem) if problem.0.contains(&format!("{}:{line}:", path.display())) => {}
            Err(problem) => failures.push(format!("'{changed}' on line {line}: {}", problem.0)),
        }
    }
    report(failures);
}

fn dvfs_text() -> String {
    std::fs::read_to_string(root().join("tests/cases/traces/dvfs.csv")).unwrap()
}

#[test]
fn trace_errors_name_the_line_after_comments_and_blanks() {
    let text = format!("# first\n\n# second\n{}", dvfs_text().replacen("5,1.30,85,0.2,1,0.5", "5,1.30,85,0.2,nan,0.5", 1));
    let line = text.lines().position(|line| line.contains("nan")).unwrap() + 1;
    let path = written("late_line.csv", &text);
    let problem = kilodaydrift::bti::trace::Trace::load(&path).unwrap_err().0;
    assert!(problem.contains(&format!("{}:{line}:", path.display())) && problem.contains("activity"), "line {line}: {problem}");
}

#[test]
fn trace_with_windows_line_ends_and_spaces_loads() {
    let text = dvfs_text().replace('\n', "\r\n").replace(',', " , ");
    let trace = kilodaydrift::bti::trace::Trace::load(&written("crlf.csv", &text)).unwrap();
    assert_eq!((trace.rows.len(), trace.rows[2].mode.name.as_str()), (3, "safe"));
}

#[test]
fn trace_non_finite_and_blank_fields_fail() {
    let mut failures = Vec::new();
    for (index, to) in ["inf,1.80,85,1,1,0.5", "10,NaN,85,1,1,0.5", "10,1.80,85,inf,1,0.5", "10,1.80,,1,1,0.5", "10,1.80,85,1,1,"].iter().enumerate() {
        let path = written(&format!("non_finite_{index}.csv"), &dvfs_text().replacen("10,1.80,85,1,1,0.5", to, 1));
        match kilodaydrift::bti::trace::Trace::load(&path) {
            Ok(_) => failures.push(format!("'{to}' was accepted")),
            Err(problem) if problem.0.contains(&format!("{}:3:", path.display())) => {}
            Err(problem) => failures.push(format!("'{to}': {}", problem.0)),
        }
    }
    report(failures);
}

#[test]
fn trace_mission_against_every_pulse() {
    // clock-0 rows take the static rule, rows of one mode follow each other, one row ends in a cut cycle
    let csv = "duration_s,vdd,temp,clock_hz,activity,mode\n6.5,1.80,85,1,1,nominal\n2.25,1.80,85,1,1,nominal\n4,1.80,85,0,1,parked\n7.3,1.30,60,0.5,1,safe\n3,1.50,85,0,0,parked\n2.6,1.30,60,0.5,1,safe\n";
    let folder = written("rows.csv", csv).parent().unwrap().to_path_buf();
    let toml = std::fs::read_to_string(root().join("tests/cases/traces/dvfs.toml")).unwrap().replace("trace = \"dvfs.csv\"", "trace = \"rows.csv\"").replace("clock_hz = 0.2", "clock_hz = 0.5");
    std::fs::write(folder.join("rows.toml"), toml).unwrap();
    let mission = Mission::load(&folder.join("rows.toml")).unwrap();
    let params = params();
    let trace = mission.trace.clone().unwrap();
    let mut failures = Vec::new();
    for kind in [Kind::Pfet, Kind::Nfet] {
        let mechanism = kind.mechanism(&params);
        for (duty, held) in [(0.5, true), (0.3, false), (0.9, true)] {
            let mut pulses = Vec::new();
            let mut stretches = Vec::new();
            let (mut start, mut phase) = (0.0, 0.0);
            for row in &trace.rows {
                let stress = drive(&row.mode, duty, held);
                let (next, bottoms) = push_train(&mut pulses, prefactor(mechanism, row.mode.vdd, row.mode.temp), start, start + row.seconds, stress, phase);
                phase = next;
                stretches.push(Stretch { mode: mission.mode(&row.mode.name).unwrap(), start, end: start + row.seconds, stress, bottoms });
                start += row.seconds;
            }
            for (target, mode) in mission.modes.iter().enumerate() {
                let found = mode_shift(&mission, &params, kind, &mode.name, &held_duty(duty, held)).unwrap();
                let (volts, seconds) = brute_largest(&pulses, &stretches, mechanism.n, target, 0.0);
                if relative(found.volts, volts) > 1e-9 || (found.seconds - seconds).abs() > 1e-9 {
                    failures.push(format!("{kind:?} duty {duty} held {held} {}: engine {:.12e} at {}, every pulse {volts:.12e} at {seconds}", mode.name, found.volts, found.seconds));
                }
            }
        }
    }
    report(failures);
}

#[test]
fn duty_stress_matches_equation_five_by_hand() {
    // t_p^n sum over i = 1..3 of i^n - (i - d)^n, with n = 0.5, d = 0.25 and t_p = 4
    let by_hand = 2.0 * ((1f64.sqrt() - 0.75f64.sqrt()) + (2f64.sqrt() - 1.75f64.sqrt()) + (3f64.sqrt() - 2.75f64.sqrt()));
    assert!(relative(duty_stress(0.5, 0.25, 4.0, 3.0), by_hand) < 1e-14);
    assert!(relative(duty_stress(0.5, 0.25, 4.0, 3.999_999), by_hand) < 1e-14, "a count just under a whole number is floored");
}

#[test]
fn orbit_nominal_equals_the_direct_sum_at_its_reported_time() {
    let params = params();
    let orbit = Mission::load(&root().join("missions/orbit.toml")).unwrap();
    let found = mode_shift(&orbit, &params, Kind::Pfet, "nominal", &held_duty(0.5, true)).unwrap();
    let written_out = schedule(&orbit, &params.nbti, &held_duty(0.5, true), found.ramp_segments).unwrap();
    let direct = written_out.shift(params.nbti.n, &written_out.instant_at(found.seconds).unwrap(), false).unwrap();
    assert!(relative(direct, found.volts) < 1e-6, "{found:?} against {direct}");
    assert!(found.seconds >= orbit.total_seconds - 5700.0 && found.seconds <= orbit.total_seconds, "{found:?}");
}

#[test]
fn missing_mode_keys_blank_modes_and_single_modes_fail() {
    let hold = std::fs::read_to_string(root().join("missions/hold.toml")).unwrap();
    assert!(Mission::load(&written("missing_key.toml", &hold.replacen("activity = 0.02\n", "", 1))).unwrap_err().0.contains("activity"));
    let single = "name = \"one\"\n[modes.a]\nvdd = 1.8\ntemp = 85.0\nclock_hz = 1.0\nactivity = 1.0\n[schedule]\ntotal_seconds = 10.0\nramp_seconds = 0.0\n[[schedule.step]]\nmode = \"a\"\nseconds = 5.0\n";
    assert!(Mission::load(&written("single_mode.toml", single)).is_err());
    let folder = written("dvfs.csv", &dvfs_text().replacen("true,parked", "true,", 1)).parent().unwrap().to_path_buf();
    std::fs::write(folder.join("dvfs.toml"), std::fs::read_to_string(root().join("tests/cases/traces/dvfs.toml")).unwrap()).unwrap();
    let problem = Mission::load(&folder.join("dvfs.toml")).unwrap_err().0;
    assert!(problem.contains("dvfs.csv:4"), "{problem}");
}
