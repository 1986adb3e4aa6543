use std::path::{Path, PathBuf};

use kilodaydrift::bti::schedule::{At, Instant, Piece, Schedule, Stress};
use kilodaydrift::bti::stress::{largest_in, mode_shift, schedule, stress_in};
use kilodaydrift::bti::sums::duty_stress;
use kilodaydrift::bti::{Kind, Mechanism, Params, BOLTZMANN_EV_PER_K};
use kilodaydrift::mission::{Mission, Mode};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn params() -> Params {
    Params::load(&root().join("params/bti_assumed.toml")).unwrap()
}

fn written(name: &str, text: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("kilodaydrift-phase-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs().max(f64::MIN_POSITIVE)
}

fn report(failures: Vec<String>) {
    assert!(failures.is_empty(), "{} failures:\n{}", failures.len(), failures.join("\n"));
}

// DOUBLE-LENGTH TIMES

// Pulse edges late in a long schedule are kept as a pair of doubles, because the gap from a
// pulse to the evaluation time would otherwise lose the rounding of both.
#[derive(Clone, Copy, Debug)]
struct Time {
    high: f64,
    low: f64,
}

fn two_sum(a: f64, b: f64) -> (f64, f64) {
    let sum = a + b;
    let part = sum - a;
    (sum, (a - (sum - part)) + (b - part))
}

impl Time {
    fn of(seconds: f64) -> Time {
        Time { high: seconds, low: 0.0 }
    }

    fn plus(self, seconds: f64) -> Time {
        let (sum, error) = two_sum(self.high, seconds);
        let (high, low) = two_sum(sum, error + self.low);
        Time { high, low }
    }

    fn plus_product(self, count: f64, period: f64) -> Time {
        let product = count * period;
        self.plus(product).plus(count.mul_add(period, -product))
    }

    fn since(self, earlier: Time) -> f64 {
        let (difference, error) = two_sum(self.high, -earlier.high);
        difference + (error + (self.low - earlier.low))
    }

    fn seconds(self) -> f64 {
        self.high + self.low
    }
}

// EVERY PULSE

#[derive(Clone, Copy, Debug)]
struct Pulse {
    k: f64,
    start: Time,
    end: Time,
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
    start: Time,
    end: Time,
    drive: Drive,
    entered: bool,
    bottoms: Vec<Time>, // bottoms that count, the piece's own start where it may
}

#[derive(Clone, Debug)]
struct Written {
    pulses: Vec<Pulse>,
    stretches: Vec<Stretch>,
    window: Time,
}

fn add(sum: &mut f64, carry: &mut f64, value: f64) {
    let total = *sum + value;
    *carry += if sum.abs() >= value.abs() { (*sum - total) + value } else { (value - total) + *sum };
    *sum = total;
}

/// x^n - (x - w)^n without losing the digits of a narrow pulse seen from far away.
fn difference(n: f64, width: f64, x: f64) -> f64 {
    if width <= 0.0 {
        return 0.0;
    }
    -x.powf(n) * (n * (-width / x).ln_1p()).exp_m1()
}

/// The shift at t from every pulse begun before it.
fn brute(pulses: &[Pulse], n: f64, time: Time) -> f64 {
    let (mut sum, mut carry) = (0.0, 0.0);
    for pulse in pulses {
        let age = time.since(pulse.start);
        if age <= 0.0 {
            continue;
        }
        let value = if time.since(pulse.end) <= 0.0 { age.powf(n) } else { difference(n, pulse.end.since(pulse.start), age) };
        add(&mut sum, &mut carry, pulse.k * value);
    }
    sum + carry
}

fn prefactor(mechanism: &Mechanism, vdd: f64, temp: f64) -> f64 {
    mechanism.a * (mechanism.gamma * vdd - mechanism.ea / (BOLTZMANN_EV_PER_K * (temp + 273.15))).exp()
}

/// A device's stress in a mode: the held state where the clock stops, else the mode's signal
/// probability as its duty.
fn drive(mode: &Mode, held: bool) -> Drive {
    if mode.clock_gated || mode.clock_hz * mode.activity == 0.0 {
        return if held { Drive::Dc } else { Drive::Relaxed };
    }
    match mode.signal_probability {
        0.0 => Drive::Relaxed,
        1.0 => Drive::Dc,
        duty => Drive::Ac(1.0 / (mode.clock_hz * mode.activity), duty),
    }
}

fn engine_stress(held: bool) -> impl Fn(&Mode) -> kilodaydrift::Result<Stress> {
    move |mode: &Mode| stress_in(mode, Some(held), mode.signal_probability)
}

/// Writes one piece from `from` to `to` seconds into its repetition, starting `phase` cycles into
/// the clock, and returns the phase at its end.
#[allow(clippy::too_many_arguments)]
fn write_piece(out: &mut Written, base: Time, from: f64, to: f64, k: f64, drive: Drive, mode: usize, phase: f64) -> f64 {
    let entered = out.stretches.last().is_none_or(|before| before.mode != mode);
    let (start, end) = (base.plus(from), base.plus(to));
    let mut stretch = Stretch { mode, start, end, drive, entered, bottoms: Vec::new() };
    let next = match drive {
        Drive::Relaxed => 0.0,
        Drive::Dc => {
            out.pulses.push(Pulse { k, start, end });
            0.0
        }
        Drive::Ac(period, duty) => {
            let span = (to - from) / period;
            let tolerance = 1e-9f64.max(8.0 * f64::EPSILON * (from.abs() + to.abs()) / period);

            // head left from the cycle in progress
            // a pulse that runs to the end of the piece ends exactly there, because a pulse
            // that ends 1e-16 s early adds (1e-16)^n to the next piece's first instant
            if phase > 0.0 && phase < duty {
                out.pulses.push(Pulse { k, start, end: if duty - phase >= span { end } else { start.plus_product(duty - phase, period) } });
            }

            // own whole cycles, the nearest whole number where one is within the tolerance
            let origin = if phase > 0.0 { 1.0 - phase } else { 0.0 };
            let cycles = span - origin;
            if cycles >= -tolerance {
                let nearest = cycles.round();
                let whole = if (cycles - nearest).abs() <= tolerance { nearest.max(0.0) } else { cycles.floor() };
                for index in 0..whole as usize {
                    let at = origin + index as f64;
                    out.pulses.push(Pulse { k, start: start.plus_product(at, period), end: start.plus_product(at + duty, period) });
                }
                let rest = cycles - whole;
                if rest > tolerance {
                    let at = origin + whole;
                    out.pulses.push(Pulse { k, start: start.plus_product(at, period), end: if rest <= duty { end } else { start.plus_product(at + duty, period) } });
                }
                let first = if phase > 0.0 || entered { 0 } else { 1 };
                for bottom in first..=whole as usize {
                    let snapped = bottom == whole as usize && rest.abs() <= tolerance;
                    stretch.bottoms.push(if snapped { end } else { start.plus_product(origin + bottom as f64, period) });
                }
            }
            let total = phase + span;
            if (total - total.round()).abs() <= tolerance {
                0.0
            } else {
                total - total.floor()
            }
        }
    };
    out.stretches.push(stretch);
    next
}

/// Every pulse of a mission of steps, from the mission alone: ramps at midpoint supplies, the
/// clock carried through one repetition, each repetition started at phase 0, the last one cut.
fn mission_pulses(mission: &Mission, mechanism: &Mechanism, held: bool, segments: usize) -> Written {
    let mut out = Written { pulses: Vec::new(), stretches: Vec::new(), window: Time::of(0.0) };
    if mission.trace.is_some() {
        return trace_pulses(mission, mechanism, held);
    }
    let period = mission.pattern_seconds();
    let (whole, rest) = mission.repetitions();
    let count = mission.pattern.len();
    let repetitions = if whole == 0 { 1 } else { whole + usize::from(rest > 0.0) };
    for repetition in 0..repetitions {
        let cut = if whole == 0 || repetition == whole { rest } else { f64::INFINITY };
        let base = Time::of(0.0).plus_product(repetition as f64, period);
        let mut phase = 0.0;
        let mut offset = 0.0;
        'steps: for (index, step) in mission.pattern.iter().enumerate() {
            let mode = &mission.modes[step.mode];
            let before = &mission.modes[mission.pattern[(index + count - 1) % count].mode];
            let end = offset + step.seconds;
            let mut parts = Vec::new();
            let mut main = offset;
            if mission.ramp_seconds > 0.0 && (repetition > 0 || index > 0) && before.vdd != mode.vdd {
                let share = mission.ramp_seconds / segments as f64;
                for segment in 0..segments {
                    let vdd = before.vdd + (mode.vdd - before.vdd) * (segment as f64 + 0.5) / segments as f64;
                    parts.push((vdd, offset + share * segment as f64, offset + share * (segment + 1) as f64));
                }
                main = offset + mission.ramp_seconds;
            }
            parts.push((mode.vdd, main, end));
            for (vdd, from, to) in parts {
                if from >= cut {
                    break 'steps;
                }
                phase = write_piece(&mut out, base, from, to.min(cut), prefactor(mechanism, vdd, mode.temp), drive(mode, held), step.mode, phase);
            }
            offset = end;
        }
    }
    let last = out.stretches.last().unwrap().end;
    out.window = if whole == 0 { Time::of(0.0) } else { last.plus(-period) };
    out
}

/// Every pulse of a trace: one piece per row at the row's own conditions, the clock carried
/// from row to row.
fn trace_pulses(mission: &Mission, mechanism: &Mechanism, held: bool) -> Written {
    let mut out = Written { pulses: Vec::new(), stretches: Vec::new(), window: Time::of(0.0) };
    let mut phase = 0.0;
    let mut start = 0.0;
    for row in &mission.trace.as_ref().unwrap().rows {
        let end = start + row.seconds;
        let mode = mission.mode(&row.mode.name).unwrap();
        phase = write_piece(&mut out, Time::of(0.0), start, end, prefactor(mechanism, row.mode.vdd, row.mode.temp), drive(&row.mode, held), mode, phase);
        start = end;
    }
    out
}

/// Instants of a mode in the window: entries, counted bottoms, and a comb across static pieces.
fn instants(out: &Written, target: usize) -> Vec<(Time, bool)> {
    let mut found = Vec::new();
    let inside = |time: &Time| time.since(out.window) >= 0.0;
    for stretch in out.stretches.iter().filter(|stretch| stretch.mode == target && stretch.end.since(out.window) > 0.0) {
        if stretch.entered && inside(&stretch.start) {
            found.push((stretch.start, false));
        }
        match stretch.drive {
            Drive::Ac(..) => found.extend(stretch.bottoms.iter().filter(|time| inside(time)).map(|time| (*time, false))),
            _ => {
                let from = if inside(&stretch.start) { stretch.start } else { out.window };
                let length = stretch.end.since(from);
                for step in 0..=400 {
                    found.push((from.plus(length * step as f64 / 400.0), true));
                }
                for step in 0..=60 {
                    let fraction = 10f64.powf(-8.0 + 8.0 * step as f64 / 60.0);
                    found.push((from.plus(length * fraction), true));
                    found.push((from.plus(length * (1.0 - fraction)), true));
                }
            }
        }
    }
    found
}

/// The time in a static piece of the mode nearest the reported seconds, held inside the piece
/// so that a time rounded past its end does not start the next piece's first pulse.
fn static_at(out: &Written, target: usize, seconds: f64) -> Option<Time> {
    let slack = 1e-12 * seconds.abs().max(1.0);
    let stretch = out.stretches.iter().find(|stretch| stretch.mode == target && !matches!(stretch.drive, Drive::Ac(..)) && stretch.start.seconds() - slack <= seconds && seconds <= stretch.end.seconds() + slack)?;
    let time = Time::of(seconds);
    Some(if time.since(stretch.end) >= 0.0 { stretch.end } else if time.since(stretch.start) <= 0.0 { stretch.start } else { time })
}

/// The engine's largest shift of one mode against every pulse. The engine must reach the best
/// listed instant, and its own instant must be one that counts, at the value every pulse gives.
fn compare_largest(label: &str, out: &Written, n: f64, target: usize, volts: f64, seconds: f64, tolerance: f64) -> Option<String> {
    let listed = instants(out, target);
    if listed.is_empty() {
        return Some(format!("{label}: every pulse lists no instant, the engine gives {volts:e} V at {seconds} s"));
    }
    let values: Vec<(f64, Time, bool)> = listed.iter().map(|(time, swept)| (brute(&out.pulses, n, *time), *time, *swept)).collect();
    let best = values.iter().fold((f64::NEG_INFINITY, Time::of(0.0)), |best, (value, time, _)| if *value > best.0 { (*value, *time) } else { best });
    let mut problems = Vec::new();
    if volts < best.0 * (1.0 - tolerance) {
        problems.push(format!("engine {volts:.12e} V at {seconds} s is below every pulse's {:.12e} V at {} s", best.0, best.1.seconds()));
    }
    let slack = 8.0 * f64::EPSILON * seconds.abs() + 1e-12;
    let nearest = values.iter().filter(|(_, _, swept)| !swept).min_by(|a, b| (a.1.seconds() - seconds).abs().total_cmp(&(b.1.seconds() - seconds).abs()));
    let matched = nearest.filter(|(_, time, _)| (time.seconds() - seconds).abs() <= slack).map(|(value, ..)| *value);
    match matched {
        Some(value) if relative(volts, value) > tolerance => problems.push(format!("engine {volts:.12e} V at {seconds} s, every pulse {value:.12e} V there")),
        Some(_) => {}
        None if static_at(out, target, seconds).is_some() => {
            let value = brute(&out.pulses, n, static_at(out, target, seconds).unwrap());
            if relative(volts, value) > tolerance {
                problems.push(format!("engine {volts:.12e} V at {seconds} s in a static piece, every pulse {value:.12e} V there"));
            }
        }
        None => problems.push(format!("engine reports {volts:.12e} V at {seconds} s, which is not an instant of the mode in the last pattern")),
    }
    (!problems.is_empty()).then(|| format!("{label}: {}", problems.join("; ")))
}

/// Every mode of a mission, both mechanisms and both held states, through mode_shift.
fn check_mission(mission: &Mission, label: &str, exponents: &[f64]) -> Vec<String> {
    let base = params();
    let mut failures = Vec::new();
    for n in exponents {
        let mut params = base.clone();
        params.nbti.n = *n;
        params.pbti.n = *n;
        for kind in [Kind::Pfet, Kind::Nfet] {
            let mechanism = *kind.mechanism(&params);
            for held in [true, false] {
                for (target, mode) in mission.modes.iter().enumerate() {
                    let context = format!("{label} {kind:?} n {n} held {held} {}", mode.name);
                    let found = match mode_shift(mission, &params, kind, &mode.name, &engine_stress(held)) {
                        Ok(found) => found,
                        Err(problem) => {
                            let listed = instants(&mission_pulses(mission, &mechanism, held, 1), target);
                            if !listed.is_empty() {
                                failures.push(format!("{context}: error {}", problem.0));
                            }
                            continue;
                        }
                    };
                    let out = mission_pulses(mission, &mechanism, held, found.ramp_segments.max(1));
                    let summed = mission.trace.is_none() && mission.repetitions().0 > 10;
                    failures.extend(compare_largest(&context, &out, mechanism.n, target, found.volts, found.seconds, if summed { 1e-6 } else { 1e-9 }));
                }
            }
        }
    }
    failures
}

/// Schedule::shift at seeded times in every piece and at the bottoms of AC pieces, against every
/// pulse, for a schedule written with a fixed ramp count.
fn check_shifts(mission: &Mission, label: &str, segments: usize, per_piece: usize) -> Vec<String> {
    let params = params();
    let mut failures = Vec::new();
    let mut seed = 0x2545_f491_4f6c_dd1du64;
    let mut draw = || {
        seed ^= seed << 13;
        seed ^= seed >> 7;
        seed ^= seed << 17;
        (seed >> 11) as f64 / (1u64 << 53) as f64
    };
    for held in [true, false] {
        let mechanism = params.nbti;
        let engine = schedule(mission, &mechanism, &engine_stress(held), segments).unwrap();
        let out = mission_pulses(mission, &mechanism, held, segments);
        for repetition in 0..=engine.last_repetition() {
            let base = Time::of(0.0).plus_product(repetition as f64, engine.period);
            for (index, piece) in engine.pieces(repetition).iter().enumerate() {
                let mut checks = Vec::new();
                for _ in 0..per_piece {
                    let offset = (piece.end - piece.start) * draw();
                    checks.push((At::Seconds(offset), base.plus(piece.start).plus(offset)));
                }
                if let Stress::Ac { period, .. } = piece.stress {
                    let (whole, _) = piece.cycles();
                    if whole >= 0.0 {
                        for bottom in [0.0, 1.0, (whole * 0.5).floor(), whole - 1.0, whole].into_iter().filter(|bottom| (0.0..=whole).contains(bottom)) {
                            checks.push((At::Cycles(bottom), base.plus(piece.start).plus_product(bottom + piece.origin(), period)));
                        }
                    }
                }
                for (at, time) in checks {
                    let instant = Instant { repetition, piece: index, at };
                    let expected = brute(&out.pulses, mechanism.n, time);
                    // the sum over repetitions is held to 1e-6, every piece added to 1e-9
                    for (periodic, tolerance) in [(true, 1e-6), (false, 1e-9)] {
                        match engine.shift(mechanism.n, &instant, periodic) {
                            Ok(got) if relative(got, expected) <= tolerance || (got - expected).abs() < 1e-18 => {}
                            Ok(got) => failures.push(format!("{label} held {held} periodic {periodic}: {} at {at:?} (repetition {repetition}, phase {}): engine {got:.12e}, every pulse {expected:.12e}", piece.label, piece.phase)),
                            Err(problem) => failures.push(format!("{label} held {held}: {} at {at:?}: error {}", piece.label, problem.0)),
                        }
                    }
                }
            }
        }
    }
    failures
}

// MISSIONS

struct ModeLine<'a> {
    name: &'a str,
    vdd: f64,
    temp: f64,
    clock_hz: f64,
    activity: f64,
    duty: f64,
    gated: bool,
}

fn ac<'a>(name: &'a str, vdd: f64, clock_hz: f64, activity: f64, duty: f64) -> ModeLine<'a> {
    ModeLine { name, vdd, temp: 85.0, clock_hz, activity, duty, gated: false }
}

fn parked(name: &str, vdd: f64) -> ModeLine<'_> {
    ModeLine { name, vdd, temp: 100.0, clock_hz: 1.0, activity: 0.5, duty: 0.5, gated: true }
}

fn mission_text(modes: &[ModeLine], total: f64, ramp: f64, steps: &[(&str, f64)]) -> String {
    let mut text = String::from("name = \"review\"\n");
    for mode in modes {
        text += &format!(
            "\n[modes.{}]\nvdd = {:?}\ntemp = {:?}\nclock_hz = {:?}\nactivity = {:?}\nsignal_probability = {:?}\nstatic = {}\n",
            mode.name, mode.vdd, mode.temp, mode.clock_hz, mode.activity, mode.duty, mode.gated
        );
    }
    text += &format!("\n[schedule]\ntotal_seconds = {total:?}\nramp_seconds = {ramp:?}\n");
    for (mode, seconds) in steps {
        text += &format!("\n[[schedule.step]]\nmode = \"{mode}\"\nseconds = {seconds:?}\n");
    }
    text
}

fn load(name: &str, modes: &[ModeLine], total: f64, ramp: f64, steps: &[(&str, f64)]) -> Mission {
    Mission::load(&written(name, &mission_text(modes, total, ramp, steps))).unwrap()
}

fn load_trace(name: &str, modes: &[ModeLine], rows: &str) -> Mission {
    let csv = written(&format!("{name}.csv"), &format!("duration_s,vdd,temp,clock_hz,activity,signal_probability,static,mode\n{rows}"));
    let mut text = String::from("name = \"review trace\"\n");
    for mode in modes {
        text += &format!(
            "\n[modes.{}]\nvdd = {:?}\ntemp = {:?}\nclock_hz = {:?}\nactivity = {:?}\nsignal_probability = {:?}\nstatic = {}\n",
            mode.name, mode.vdd, mode.temp, mode.clock_hz, mode.activity, mode.duty, mode.gated
        );
    }
    text += &format!("\n[schedule]\ntrace = \"{}\"\n", csv.file_name().unwrap().to_string_lossy());
    Mission::load(&written(&format!("{name}.toml"), &text)).unwrap()
}

// Periods of 1/3 s, 1.538 s and 0.27 s at duties 0.7, 0.25 and 0.9, so that no step holds whole
// cycles of its own clock and the phase runs on at a fraction of a different period.
fn three_clocks() -> Vec<ModeLine<'static>> {
    vec![ac("alpha", 1.8, 3.0, 1.0, 0.7), ac("beta", 1.5, 1.3, 0.5, 0.25), ac("gamma", 1.65, 10.0, 0.37, 0.9), parked("parked", 1.6)]
}

const MIXED: [(&str, f64); 7] = [("alpha", 2.45), ("beta", 1.9), ("gamma", 0.83), ("alpha", 0.61), ("beta", 3.7), ("parked", 1.1), ("gamma", 2.2)];

#[test]
fn phase_across_periods_and_duties() {
    let mut failures = Vec::new();
    for (total, ramp) in [(28.5, 0.0), (4.2 * 12.79, 0.0), (3.4 * 12.79, 0.17), (2.7 * 12.79, 0.55)] {
        let mission = load(&format!("mixed_{total}_{ramp}.toml"), &three_clocks(), total, ramp, &MIXED);
        let label = format!("mixed total {total} ramp {ramp}");
        failures.extend(check_mission(&mission, &label, &[0.2, 0.5]));
        failures.extend(check_shifts(&mission, &label, 4, 24));
    }
    report(failures);
}

#[test]
fn steps_shorter_than_the_stress_left_in_the_cycle() {
    // duties of 0.95 and 0.97: each short step ends inside the pulse begun a step or two earlier
    let modes = vec![ac("alpha", 1.8, 1.0, 1.0, 0.95), ac("beta", 1.4, 0.5, 1.0, 0.97), ac("gamma", 1.6, 2.5, 1.0, 0.96)];
    let steps = [("alpha", 1.3), ("beta", 0.4), ("gamma", 0.05), ("alpha", 0.3), ("beta", 1.45), ("gamma", 0.07), ("alpha", 2.0)];
    let mut failures = Vec::new();
    for total in [5.57 * 3.5, 5.57 * 11.3] {
        let mission = load(&format!("head_{total}.toml"), &modes, total, 0.0, &steps);
        let label = format!("long head total {total}");
        failures.extend(check_mission(&mission, &label, &[0.2]));
        failures.extend(check_shifts(&mission, &label, 1, 16));
    }
    report(failures);
}

#[test]
fn pieces_that_end_before_their_first_bottom() {
    // beta's 4 s cycle is entered half way and left after 1 s, two steps in a row
    let modes = vec![ac("alpha", 1.8, 1.0, 1.0, 0.4), ac("beta", 1.3, 0.25, 1.0, 0.6), ac("gamma", 1.5, 0.125, 1.0, 0.3)];
    let steps = [("alpha", 1.5), ("beta", 1.0), ("gamma", 1.5), ("alpha", 0.2), ("beta", 0.7), ("alpha", 2.6)];
    let mut failures = Vec::new();
    for (total, ramp) in [(7.5 * 2.6, 0.0), (7.5 * 12.4, 0.0), (7.5 * 3.3, 0.15)] {
        let mission = load(&format!("no_bottom_{total}_{ramp}.toml"), &modes, total, ramp, &steps);
        let label = format!("no bottom total {total} ramp {ramp}");
        failures.extend(check_mission(&mission, &label, &[0.2]));
        failures.extend(check_shifts(&mission, &label, 2, 16));
    }
    report(failures);
}

#[test]
fn repetition_starts_again_after_a_tail() {
    // the pattern of 5.3 alpha cycles ends inside a pulse, in the same mode it starts with
    let modes = vec![ac("alpha", 1.8, 1.0, 1.0, 0.6), ac("beta", 1.3, 2.0, 1.0, 0.5)];
    let steps = [("alpha", 2.75), ("beta", 1.25), ("alpha", 1.3)];
    let mut failures = Vec::new();
    for total in [5.3 + 2.9, 5.3 * 2.0 + 0.35, 5.3 * 3.0 + 2.9, 5.3 * 12.0 + 4.1, 5.3 * 15.0 + 5.29] {
        let mission = load(&format!("tail_{total}.toml"), &modes, total, 0.0, &steps);
        let label = format!("tail total {total}");
        failures.extend(check_mission(&mission, &label, &[0.2, 0.5]));
        failures.extend(check_shifts(&mission, &label, 1, 16));
    }
    report(failures);
}

#[test]
fn tail_cut_inside_a_ramp() {
    let mut failures = Vec::new();
    let pattern = 12.79;
    for (cut, ramp) in [(2.45 + 0.3, 0.55), (2.45 + 0.02, 0.17), (2.45 + 1.9 + 0.4, 0.55), (0.1, 0.55)] {
        for patterns in [0.0, 1.0, 11.0] {
            let total = patterns * pattern + cut;
            let mission = load(&format!("ramp_tail_{total}_{ramp}.toml"), &three_clocks(), total, ramp, &MIXED);
            let label = format!("ramp tail total {total} ramp {ramp}");
            failures.extend(check_mission(&mission, &label, &[0.2]));
            failures.extend(check_shifts(&mission, &label, 4, 6));
        }
    }
    report(failures);
}

#[test]
fn ramps_shorter_than_one_cycle() {
    // 0.05 s ramps against periods of 0.5 s to 4 s, so a ramp piece holds a sliver of a cycle
    let modes = vec![ac("alpha", 1.8, 2.0, 1.0, 0.3), ac("beta", 1.2, 0.25, 1.0, 0.8), ac("gamma", 1.5, 1.0, 1.0, 0.55), parked("parked", 1.7)];
    let steps = [("alpha", 1.7), ("beta", 3.1), ("gamma", 0.9), ("parked", 0.6), ("beta", 2.3)];
    let mut failures = Vec::new();
    for total in [8.6 * 2.5, 8.6 * 11.8] {
        let mission = load(&format!("short_ramp_{total}.toml"), &modes, total, 0.05, &steps);
        let label = format!("short ramp total {total}");
        failures.extend(check_mission(&mission, &label, &[0.2]));
        failures.extend(check_shifts(&mission, &label, 16, 6));
    }
    report(failures);
}

#[test]
fn trace_rows_alternating_between_modes() {
    let modes = vec![ac("nominal", 1.8, 1.0, 1.0, 0.5), ac("safe", 1.3, 0.2, 1.0, 0.5), parked("parked", 1.8)];
    // rows of one mode at different clocks and duties, and single rows shorter than a cycle
    let rows = "2.3,1.80,85,1,1,0.5,false,nominal\n\
                0.7,1.30,85,0.2,1,0.5,false,safe\n\
                1.15,1.75,90,2,1,0.8,false,nominal\n\
                3.35,1.30,85,0.4,0.5,0.3,false,safe\n\
                0.45,1.80,85,1,1,0.95,false,nominal\n\
                0.9,1.70,85,0,1,0.5,true,parked\n\
                1.6,1.80,85,1.5,1,0.5,false,nominal\n\
                0.3,1.80,85,1.5,1,0.5,false,nominal\n\
                2.05,1.35,70,0.25,1,0.6,false,safe\n\
                1.3,1.85,85,0.9,1,0.5,false,nominal\n";
    let mission = load_trace("alternating", &modes, rows);
    let mut failures = check_mission(&mission, "alternating trace", &[0.2, 0.5]);
    failures.extend(check_shifts(&mission, "alternating trace", 1, 24));
    report(failures);
}

#[test]
fn many_repetitions_with_the_clock_carried() {
    // 40 and 63.4 patterns go through the sum over repetitions; every step ends off a bottom, and
    // the hold shares alpha's supply so that only the AC switches ramp
    let modes = vec![ac("alpha", 1.8, 4.0, 1.0, 0.35), ac("beta", 1.4, 1.5, 1.0, 0.75), parked("parked", 1.8)];
    let steps = [("alpha", 1.15), ("beta", 0.9), ("alpha", 0.4), ("parked", 0.35)];
    let mut failures = Vec::new();
    for (total, ramp) in [(2.8 * 40.0, 0.0), (2.8 * 63.4, 0.1)] {
        let mission = load(&format!("many_{total}.toml"), &modes, total, ramp, &steps);
        let label = format!("many total {total}");
        failures.extend(check_mission(&mission, &label, &[0.05, 0.2]));
        failures.extend(check_shifts(&mission, &label, 2, 4));
    }
    report(failures);
}

#[test]
fn ramp_into_a_stressed_hold_settles() {
    // A 0.1 s ramp from 1.8 V down to a held-stressed 1.6 V step of 0.35 s: the largest shift
    // lies inside the ramp, where the shift moves about 1/N with N ramp pieces.
    let modes = vec![ac("alpha", 1.8, 4.0, 1.0, 0.35), ac("beta", 1.4, 1.5, 1.0, 0.75), parked("parked", 1.6)];
    let steps = [("alpha", 1.15), ("beta", 0.9), ("alpha", 0.4), ("parked", 0.35)];
    let mission = load("stressed_hold.toml", &modes, 2.8 * 63.4, 0.1, &steps);
    let found = mode_shift(&mission, &params(), Kind::Pfet, "parked", &engine_stress(true)).unwrap();
    assert!(found.ramp_segments >= 512 && found.volts.is_finite(), "{found:?}");
}

/// A case that misses stands in signoff/pending under its key, and one that passes must not.
fn listed_miss(key: &str, outcome: Result<String, String>) {
    let pending = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    let listed = pending.lines().any(|line| line.split_whitespace().next() == Some(key));
    match outcome {
        Ok(detail) => assert!(!listed, "{key} now passes ({detail}), so its row must leave signoff/pending"),
        Err(problem) => assert!(listed, "{key} misses and has no row in signoff/pending: {problem}"),
    }
}

#[test]
fn ramp_into_a_stressed_hold_at_small_n() {
    // the same case at n = 0.05, where the pieces converge more slowly than the count limit allows
    let text = std::fs::read_to_string(root().join("params/bti_assumed.toml")).unwrap().replacen("n = 0.20", "n = 0.05", 1);
    let params = Params::load(&written("small_n.toml", &text)).unwrap();
    assert_eq!(params.nbti.n, 0.05);
    let modes = vec![ac("alpha", 1.8, 4.0, 1.0, 0.35), ac("beta", 1.4, 1.5, 1.0, 0.75), parked("parked", 1.6)];
    let steps = [("alpha", 1.15), ("beta", 0.9), ("alpha", 0.4), ("parked", 0.35)];
    let mission = load("stressed_hold_small_n.toml", &modes, 2.8 * 63.4, 0.1, &steps);
    let outcome = mode_shift(&mission, &params, Kind::Pfet, "parked", &engine_stress(true)).map(|found| format!("{found:?}")).map_err(|problem| problem.0);
    listed_miss("kdd:engine:ramp_settling", outcome);
}

#[test]
fn duties_at_and_near_their_ends() {
    // signal probabilities of 1, 0, 1e-9 and 1 - 1e-9 give DC, relaxed and two nearly static AC modes
    let modes = vec![ac("full", 1.8, 2.0, 1.0, 1.0), ac("none", 1.7, 2.0, 1.0, 0.0), ac("rare", 1.6, 3.0, 1.0, 1e-9), ac("often", 1.5, 0.7, 1.0, 1.0 - 1e-9)];
    let steps = [("full", 1.3), ("rare", 2.1), ("often", 3.3), ("none", 0.9), ("often", 1.1), ("full", 0.4)];
    let mut failures = Vec::new();
    for (total, ramp) in [(9.1 * 2.3, 0.0), (9.1 * 12.6, 0.2)] {
        let mission = load(&format!("duty_ends_{total}.toml"), &modes, total, ramp, &steps);
        let label = format!("duty ends total {total}");
        failures.extend(check_mission(&mission, &label, &[0.2]));
        failures.extend(check_shifts(&mission, &label, 2, 8));
    }
    report(failures);
}

#[test]
fn one_mode_whose_cycle_outlasts_its_step() {
    // The pattern is alpha alone for 5 s at a 10 s period, so every repetition starts a pulse
    // and ends before its first bottom. The chip is in alpha throughout the last pattern.
    let modes = vec![ac("alpha", 1.8, 1.0, 0.1, 0.5), ac("beta", 1.3, 1.0, 1.0, 0.5)];
    let mission = load("outlasting.toml", &modes, 52.5, 0.0, &[("alpha", 5.0)]);
    let result = mode_shift(&mission, &params(), Kind::Pfet, "alpha", &engine_stress(true));
    assert!(result.is_ok(), "{}", result.unwrap_err().0);
}

#[test]
fn clock_carried_into_a_piece_of_1e13_cycles() {
    // 2.3 cycles of a 1 us clock, then 1e13 cycles plus 0.6 of a 1.7 us clock at duty 0.8: the
    // phase 0.3 carries over and the head of 0.5 cycles comes first
    let n = 0.2;
    let (short, long) = (1e-6, 1.7e-6);
    let mut pieces = vec![piece(0.0, 2.3 * short, 1.0, Stress::Ac { period: short, duty: 0.8 }, 0), piece(2.3 * short, 2.3 * short + (1e13 + 0.6) * long, 0.7, Stress::Ac { period: long, duty: 0.8 }, 1)];
    kilodaydrift::bti::schedule::carry_phase(&mut pieces);
    let end = pieces[1].end;
    let written_out = Schedule { first: pieces.clone(), pattern: vec![], period: end, repetitions: 1, tail: vec![] };
    let (whole, cut) = pieces[1].cycles();
    let mut failures = Vec::new();
    if (pieces[1].phase - 0.3).abs() > 1e-9 || whole != 1e13 - 1.0 || cut != 0.8 {
        failures.push(format!("phase {} cycles {:?}, expected phase 0.3, 1e13 - 1 whole cycles after the first bottom and a full last pulse", pieces[1].phase, (whole, cut)));
    }
    for bottom in [0.0, 1.0, 7.0, 1e6, 3.3e11, whole - 1.0, whole] {
        let since = (bottom + 0.7) * long;
        let mut expected = 0.7 * far_train(n, 0.8, long, bottom, 0.0);
        expected += 0.7 * difference(n, 0.5 * long, since);
        for index in 0..2 {
            expected += difference(n, 0.8 * short, since + (2.3 - index as f64) * short);
        }
        expected += difference(n, 0.3 * short, since + 0.3 * short);
        let got = written_out.shift(n, &Instant { repetition: 0, piece: 1, at: At::Cycles(bottom) }, true).unwrap();
        if relative(got, expected) > 1e-9 {
            failures.push(format!("bottom {bottom}: engine {got:.12e}, every pulse {expected:.12e}"));
        }
    }
    report(failures);
}

// SEARCH IN LONG PIECES

fn piece(start: f64, end: f64, k: f64, stress: Stress, mode: usize) -> Piece {
    Piece { start, end, k, stress, mode, ramp: false, phase: 0.0, label: format!("piece from {start} s") }
}

/// Every bottom of the last piece, an AC piece of phase 0 entered from another mode, with what
/// the earlier static pieces leave. The train is summed as it runs, so each bottom costs one term.
fn every_bottom(pieces: &[Piece], n: f64) -> (f64, f64) {
    let last = pieces.last().unwrap();
    let Stress::Ac { period, duty } = last.stress else { panic!("the last piece must be AC") };
    let (whole, _) = last.cycles();
    let (mut own, mut carry) = (0.0, 0.0);
    let mut best = (f64::NEG_INFINITY, 0.0);
    for bottom in 0..=whole as u64 {
        if bottom > 0 {
            add(&mut own, &mut carry, difference(n, duty, bottom as f64));
        }
        let time = last.start + bottom as f64 * period;
        let (mut sum, mut rest) = (0.0, 0.0);
        add(&mut sum, &mut rest, last.k * period.powf(n) * (own + carry));
        for earlier in &pieces[..pieces.len() - 1] {
            if earlier.stress == Stress::Dc {
                add(&mut sum, &mut rest, earlier.k * ((time - earlier.start).powf(n) - (time - earlier.end).powf(n)));
            }
        }
        if sum + rest > best.0 {
            best = (sum + rest, time);
        }
    }
    best
}

#[test]
fn search_finds_an_inner_largest_bottom() {
    // A strong DC stress, a relaxed gap, then weak AC for up to 4e6 cycles: the shift rises
    // while the gap still dominates, falls as the DC stress relaxes, and may rise again.
    let n = 0.2;
    let mut failures = Vec::new();
    for (dc, gap, ratio, length, period) in [(1000.0, 50.0, 0.45, 5000.0, 0.01), (1000.0, 50.0, 0.45, 40000.0, 0.01), (200.0, 2.0, 0.3, 300.0, 1e-4), (5000.0, 1.0, 0.8, 400.0, 1e-4), (10.0, 0.05, 0.2, 40.0, 1e-5)] {
        let pieces = vec![
            piece(0.0, dc, 1.0, Stress::Dc, 0),
            piece(dc, dc + gap, 0.0, Stress::Relaxed, 0),
            piece(dc + gap, dc + gap + length, ratio / 0.5, Stress::Ac { period, duty: 0.5 }, 1),
        ];
        let end = dc + gap + length;
        let written_out = Schedule { first: pieces.clone(), pattern: vec![], period: end, repetitions: 1, tail: vec![] };
        let found = largest_in(&written_out, n, 1).unwrap();
        let (volts, seconds) = every_bottom(&pieces, n);
        if found.volts < volts * (1.0 - 1e-12) {
            failures.push(format!("dc {dc} gap {gap} ratio {ratio} length {length}: engine {:.15e} at {} s, every bottom {volts:.15e} at {seconds} s", found.volts, found.seconds));
        }
    }
    report(failures);
}

#[test]
fn search_with_two_humps() {
    // two DC stresses relaxing on different time scales give the AC piece two inner peaks
    let n = 0.3;
    let mut failures = Vec::new();
    for (second, ratio) in [(0.3, 0.3), (0.25, 0.35), (0.4, 0.28), (0.5, 0.25)] {
        let pieces = vec![
            piece(0.0, 3000.0, 1.0, Stress::Dc, 0),
            piece(3000.0, 3200.0, 0.0, Stress::Relaxed, 0),
            piece(3200.0, 3210.0, second * 8.0, Stress::Dc, 0),
            piece(3210.0, 3210.5, 0.0, Stress::Relaxed, 0),
            piece(3210.5, 3210.5 + 2000.0, ratio / 0.5, Stress::Ac { period: 5e-4, duty: 0.5 }, 1),
        ];
        let written_out = Schedule { first: pieces.clone(), pattern: vec![], period: 5210.5, repetitions: 1, tail: vec![] };
        let found = largest_in(&written_out, n, 1).unwrap();
        let (volts, seconds) = every_bottom(&pieces, n);
        if found.volts < volts * (1.0 - 1e-12) {
            failures.push(format!("second {second} ratio {ratio}: engine {:.15e} at {} s, every bottom {volts:.15e} at {seconds} s", found.volts, found.seconds));
        }
    }
    report(failures);
}

// HUGE CYCLE COUNTS AND LATE TIMES

fn one_piece(end: f64, stress: Stress) -> Schedule {
    Schedule { first: vec![piece(0.0, end, 1.0, stress, 0)], pattern: vec![], period: end, repetitions: 1, tail: vec![] }
}

#[test]
fn exact_whole_cycle_count_with_a_wide_tolerance() {
    // 1e8 s at 1e-7 s is 1e15 cycles exactly; the tolerance is 1.8 cycles there, and 5 years at
    // the paper's 2e-8 s has a tolerance of 14 cycles
    let mut failures = Vec::new();
    for (end, period, whole) in [(1e8, 1e-7, 1e15), (1.5768e8, 2e-8, 7.884e15), (1e8, 1e-6, 1e14), (1.5768e8, 1e-7, 1.5768e15)] {
        let schedule = one_piece(end, Stress::Ac { period, duty: 0.5 });
        let cycles = schedule.first[0].cycles();
        if cycles != (whole, 0.0) {
            failures.push(format!("{end} s at {period} s: cycles() gives {cycles:?}, the nearest whole count is {whole}"));
        }
    }
    report(failures);
}

#[test]
fn paper_case_reached_inside_its_own_mode() {
    // hold.toml run at the paper's 1 GHz and 5 % activity: the nominal shift must be reached by
    // the end of the nominal step, not in the ramp of the safe mode after it
    let text = std::fs::read_to_string(root().join("missions/hold.toml")).unwrap().replacen("clock_hz = 50e6\nactivity = 0.1\nstatic = true", "clock_hz = 1e9\nactivity = 0.05", 1);
    let mission = Mission::load(&written("paper_hold.toml", &text)).unwrap();
    let found = mode_shift(&mission, &params(), Kind::Pfet, "nominal", &engine_stress(true)).unwrap();
    assert!(found.seconds <= 157680000.0, "nominal reached at {} s, after its step ends at 157680000 s", found.seconds);
}

#[test]
fn piece_past_two_to_the_53_cycles_is_refused() {
    // 5 years at 1e-8 s is 1.5768e16 cycles, where a cycle count and the one below it can't be
    // told apart; the schedule builders split such a step, and a piece built by hand is refused
    let schedule = one_piece(1.5768e8, Stress::Ac { period: 1e-8, duty: 0.5 });
    let whole = schedule.first[0].cycles().0;
    let problem = schedule.shift(0.2, &Instant { repetition: 0, piece: 0, at: At::Cycles(whole) }, true).unwrap_err().0;
    assert!(problem.contains("8e15"), "{problem}");
}

/// The hold mission's nominal step at 1e9 Hz and activity 0.1 for `nominal` seconds, then its 10 s
/// of safe mode; the pfet's nominal shift against the closed form of its cycles.
fn gigahertz_hold_against_the_closed_form(name: &str, nominal: &str, total: &str, cycles: f64) {
    let text = std::fs::read_to_string(root().join("missions/hold.toml"))
        .unwrap()
        .replacen("clock_hz = 50e6\nactivity = 0.1\nstatic = true", "clock_hz = 1e9\nactivity = 0.1", 1)
        .replacen("seconds = 157680000.0", &format!("seconds = {nominal}"), 1)
        .replacen("total_seconds = 157680010.0", &format!("total_seconds = {total}"), 1);
    let mission = Mission::load(&written(name, &text)).unwrap();
    let params = params();
    let found = mode_shift(&mission, &params, Kind::Pfet, "nominal", &engine_stress(true)).unwrap();
    let mechanism = &params.nbti;
    let k = mechanism.a * (mechanism.gamma * 1.8 - mechanism.ea / (BOLTZMANN_EV_PER_K * 358.15)).exp();
    let expected = k * duty_stress(mechanism.n, 0.5, 1e-8, cycles);
    assert!(relative(found.volts, expected) < 1e-6, "{found:?} against {expected}");
}

#[test]
fn five_years_at_one_gigahertz_and_ten_percent() {
    gigahertz_hold_against_the_closed_form("gigahertz_hold.toml", "157680000.0", "157680010.0", 1.5768e16);
}

#[test]
fn the_missions_largest_cycle_count_sums_to_the_closed_form() {
    // 1.6e8 s at 1e8 toggles a second is the loader's 1.6e16 cycles exactly, two engine pieces
    gigahertz_hold_against_the_closed_form("largest_count.toml", "159999990.0", "160000000.0", 1.5999999e16);
}

/// A train of `count` whole cycles from time 0, seen `gap` seconds after its end, in units of K:
/// the nearest 100,000 pulses one by one and the rest as an Euler-Maclaurin sum written here apart from the engine's.
fn far_train(n: f64, duty: f64, period: f64, count: f64, gap: f64) -> f64 {
    let x = gap / period;
    let term = |j: f64| difference(n, duty, j + x);
    let direct = count.min(100_000.0) as u64;
    let (mut sum, mut carry) = (0.0, 0.0);
    for j in 1..=direct {
        add(&mut sum, &mut carry, term(j as f64));
    }
    if count > direct as f64 {
        let (a, b) = (direct as f64 + 1.0, count);
        let slope = |order: i32, j: f64| {
            let factor: f64 = (0..order).map(|index| n - index as f64).product();
            factor * difference(n - order as f64, duty, j + x)
        };
        let integral = |j: f64| difference(n + 1.0, duty, j + x) / (n + 1.0);
        add(&mut sum, &mut carry, integral(b) - integral(a));
        add(&mut sum, &mut carry, 0.5 * (term(a) + term(b)));
        add(&mut sum, &mut carry, (slope(1, b) - slope(1, a)) / 12.0);
        add(&mut sum, &mut carry, -(slope(3, b) - slope(3, a)) / 720.0);
    }
    period.powf(n) * (sum + carry)
}

#[test]
fn ended_ac_piece_seen_just_after_a_late_end() {
    // 1e15 cycles of 1e-7 s to 1e8 s, then a relaxed piece read a few cycles after that end
    let (n, period, duty) = (0.2, 1e-7, 0.5);
    let end = 1e8;
    let schedule = Schedule {
        first: vec![piece(0.0, end, 1.0, Stress::Ac { period, duty }, 0), piece(end, end + 1.0, 0.0, Stress::Relaxed, 1)],
        pattern: vec![],
        period: end + 1.0,
        repetitions: 1,
        tail: vec![],
    };
    let mut failures = Vec::new();
    for gap in [0.0, 1.3e-7, 5.05e-7, 2.2e-6, 1e-4] {
        let got = schedule.shift(n, &Instant { repetition: 0, piece: 1, at: At::Seconds(gap) }, true).unwrap();
        let expected = far_train(n, duty, period, 1e15, gap);
        let one_more = if gap >= period { far_train(n, duty, period, 1e15 + 1.0, gap - period) } else { f64::NAN };
        if relative(got, expected) > 1e-9 {
            failures.push(format!("{gap} s after the end: engine {got:.12e}, every pulse {expected:.12e}, relative {:.1e}; with a pulse more {one_more:.12e}, relative {:.1e}", relative(got, expected), relative(got, one_more)));
        }
    }
    report(failures);
}

#[test]
fn long_step_split_in_two_gives_the_same_shift() {
    // one mode for 1e6 s at 20 ns and duty 0.3 (5e13 cycles), written as one step and as two
    // steps split inside a cycle; the clock runs on, so the pulses and every bottom are the same
    let modes = vec![ac("alpha", 1.8, 5e7, 1.0, 0.3), ac("beta", 1.3, 1e6, 1.0, 0.5)];
    let params = params();
    let mut values = Vec::new();
    for (name, steps) in [("whole", vec![("alpha", 1e6), ("beta", 10.0)]), ("split", vec![("alpha", 7.77e5 + 1.3e-8), ("alpha", 2.23e5 - 1.3e-8), ("beta", 10.0)])] {
        let mission = load(&format!("split_{name}.toml"), &modes, 1e6 + 10.0, 0.0, &steps);
        let mut row = Vec::new();
        for mode in ["alpha", "beta"] {
            row.push(mode_shift(&mission, &params, Kind::Pfet, mode, &engine_stress(true)).unwrap());
        }
        values.push(row);
    }
    let mut failures = Vec::new();
    for (index, mode) in ["alpha", "beta"].iter().enumerate() {
        let (whole, split) = (&values[0][index], &values[1][index]);
        // the carried phase is good to the rounding of 3.9e13 cycles, 0.008 cycles or 1.6e-10 s
        if relative(split.volts, whole.volts) > 1e-5 {
            failures.push(format!("{mode}: one step {:.12e} V at {} s, split {:.12e} V at {} s", whole.volts, whole.seconds, split.volts, split.seconds));
        }
    }
    report(failures);
}

// MESSAGES

#[test]
fn overflowing_shift_names_its_step() {
    // a finite prefactor whose shift overflows must be an error naming the mission and the step
    let mut params = params();
    params.nbti = Mechanism { a: 1.7e308, gamma: 0.0, ea: 0.0, n: 0.9 };
    let mission = load("overflow.toml", &three_clocks(), 30.0, 0.0, &MIXED);
    let problem = mode_shift(&mission, &params, Kind::Pfet, "alpha", &engine_stress(true)).unwrap_err().0;
    assert!(problem.contains("overflow.toml") && (problem.contains("step") || problem.contains("finite")), "{problem}");
    assert_eq!(problem.matches("overflow.toml").count(), 1, "the path once: {problem}");
}

/// The shift at every bottom of an AC piece of phase 0 entered after earlier static pieces, for
/// up to `count` bottoms.
fn bottoms_after(pieces: &[Piece], period: f64, duty: f64, k: f64, start: f64, count: usize, n: f64) -> Vec<f64> {
    let mut values = Vec::with_capacity(count + 1);
    let (mut own, mut carry) = (0.0, 0.0);
    for bottom in 0..=count {
        if bottom > 0 {
            add(&mut own, &mut carry, difference(n, duty, bottom as f64));
        }
        let time = start + bottom as f64 * period;
        let (mut sum, mut rest) = (0.0, 0.0);
        add(&mut sum, &mut rest, k * period.powf(n) * (own + carry));
        for earlier in pieces.iter().filter(|earlier| earlier.stress == Stress::Dc) {
            add(&mut sum, &mut rest, earlier.k * ((time - earlier.start).powf(n) - (time - earlier.end).powf(n)));
        }
        values.push(sum + rest);
    }
    values
}

#[test]
fn search_when_the_end_nearly_equals_an_inner_peak() {
    // The shift at the bottoms rises, falls and rises again. Piece lengths are chosen so that
    // the last bottom lies just below the inner peak, in ramp pieces (8 samples) and main ones.
    let n = 0.2;
    let (period, duty, ratio) = (0.01, 0.5, 0.45);
    let earlier = vec![piece(0.0, 1000.0, 1.0, Stress::Dc, 0), piece(1000.0, 1050.0, 0.0, Stress::Relaxed, 0)];
    let values = bottoms_after(&earlier, period, duty, ratio / duty, 1050.0, 4_000_000, n);
    let peak = (1..values.len() - 1).find(|index| values[*index] >= values[index - 1] && values[*index] > values[index + 1]).unwrap();
    let crossing = (peak + 1..values.len()).find(|index| values[*index] >= values[peak]).unwrap();
    let mut failures = Vec::new();
    for ramp in [true, false] {
        for back in [1, 10, 100, 1000, 3000, 10000, 30000, 100000] {
            let count = crossing - back;
            let best = values[..=count].iter().cloned().fold(f64::NEG_INFINITY, f64::max);
            let mut last = piece(1050.0, 1050.0 + count as f64 * period, ratio / duty, Stress::Ac { period, duty }, 1);
            last.ramp = ramp;
            let mut pieces = earlier.clone();
            pieces.push(last);
            let written_out = Schedule { first: pieces, pattern: vec![], period: 1050.0 + count as f64 * period, repetitions: 1, tail: vec![] };
            let found = largest_in(&written_out, n, 1).unwrap();
            if found.volts < best * (1.0 - 1e-12) {
                failures.push(format!("ramp {ramp}, {count} bottoms: engine {:.15e} at {} s, every bottom {best:.15e} at {} s (relative {:.1e})", found.volts, found.seconds, 1050.0 + peak as f64 * period, relative(found.volts, best)));
            }
        }
    }
    report(failures);
}

#[test]
fn trace_rows_late_in_five_years() {
    // a held row of 1.5e8 s, an AC row of 1000 pulses of 1.5e5 s, then short rows of both
    // modes at periods of 0.1 s to 1.3 s, so that every edge lies near 3e8 s
    let modes = vec![ac("nominal", 1.8, 1.0, 1.0, 0.5), ac("safe", 1.3, 0.2, 1.0, 0.5), parked("parked", 1.8)];
    let rows = "150000000,1.80,85,0,1,0.5,true,parked\n\
                150000000,1.80,85,6.666666666666667e-6,1,0.35,false,nominal\n\
                2.3,1.30,85,0.77,1,0.5,false,safe\n\
                1.15,1.75,90,2,1,0.8,false,nominal\n\
                3.35,1.30,85,0.4,0.5,0.3,false,safe\n\
                0.45,1.80,85,10,1,0.95,false,nominal\n\
                0.9,1.70,85,0,1,0.5,true,parked\n\
                1.6,1.80,85,1.5,1,0.5,false,nominal\n";
    let mission = load_trace("late", &modes, rows);
    let mut failures = check_mission(&mission, "late trace", &[0.2]);
    failures.extend(check_shifts(&mission, "late trace", 1, 12));
    report(failures);
}
