use std::hint::black_box;
use std::path::Path;
use std::time::Instant as Clock;

use crate::bti::schedule::{Instant, Schedule, Stress};
use crate::bti::stress::{mode_shift, parameter_words, schedule, stress_in, trace_schedule, MOST_RAMP_SEGMENTS, RAMP_TOLERANCE};
use crate::bti::sums::{self, cycles, duty_stress, power_difference, train_sum, Compensated};
use crate::bti::trace::Trace;
use crate::bti::{Kind, Mechanism, Params, SECONDS_PER_YEAR, SHIFT_MAX_V};
use crate::mission::{check, check_cycles, check_rate, Mission, Mode, MOST_TIMES};
use crate::report::plot::{self, Series};
use crate::{fail, Result};

/// The paper's case: 5 years of 365 days at 1 GHz and 5% activity.
pub const PAPER_YEARS: f64 = 5.0;
pub const PAPER_CLOCK_HZ: f64 = 1e9;
pub const PAPER_ACTIVITY: f64 = 0.05;

/// The cycle count of `bti cycles`, with each flag held to the mission loader's limits and a
/// running clock and toggling nets besides, since a count of zero cycles says nothing.
pub fn cycles_text(years: f64, clock_hz: f64, activity: f64) -> Result<String> {
    for (flag, key, value) in [("--years", "years", years), ("--clock-hz", "clock_hz", clock_hz), ("--activity", "activity", activity)] {
        if let Err(rule) = check(key, value) {
            fail!("{flag} {}: {rule}", short(value));
        }
    }
    if clock_hz == 0.0 {
        fail!("--clock-hz 0: a cycle count needs a running clock");
    }
    if activity == 0.0 {
        fail!("--activity 0: a cycle count needs nets that toggle, at an activity above 0");
    }
    if let Err(rule) = check_cycles(years * SECONDS_PER_YEAR, clock_hz, activity) {
        fail!("--years {}, --clock-hz {clock_hz:e} and --activity {}: {rule}", short(years), short(activity));
    }
    if let Err(rule) = check_rate(clock_hz, activity) {
        fail!("--clock-hz {clock_hz:e} and --activity {}: {rule}", short(activity));
    }
    let m = cycles(years * SECONDS_PER_YEAR, clock_hz, activity);
    Ok(format!("{} years of 365 days at {clock_hz:e} Hz and activity {}: m = {m:e} cycles ({m:.0}) of period {:e} s\n", short(years), short(activity), 1.0 / (clock_hz * activity)))
}

/// A number as written for a reader, in exponent form outside 1e-4 to 1e7.
fn short(value: f64) -> String {
    if value == 0.0 || (1e-4..1e7).contains(&value.abs()) {
        format!("{value}")
    } else {
        format!("{value:e}")
    }
}

/// A mission profile (.toml) or a CSV trace.
enum Source {
    Mission(Mission),
    Trace(Trace),
}

impl Source {
    fn load(path: &Path) -> Result<Source> {
        if path.extension().is_some_and(|extension| extension.eq_ignore_ascii_case("toml")) {
            Ok(Source::Mission(Mission::load(path)?))
        } else {
            Ok(Source::Trace(Trace::load(path)?))
        }
    }

    fn written_out(&self, mechanism: &Mechanism, stress: &dyn Fn(&Mode) -> Result<Stress>, ramp_segments: usize) -> Result<Schedule> {
        match self {
            Source::Mission(mission) => schedule(mission, mechanism, stress, ramp_segments),
            Source::Trace(trace) => trace_schedule(trace, mechanism, stress, &|_| Ok(0)),
        }
    }
}

pub struct TraceRun {
    pub csv: String,
    pub svg: String,
}

/// NBTI and PBTI shifts at `count` times log-spaced over nine decades up to the end of the
/// schedule and `count` times spaced evenly, each put on a cycle bottom. Ramps are cut into more
/// segments until no printed shift moves by more than the engine's tolerance.
pub fn trace(params: &Params, path: &Path, duty: f64, held: bool, count: usize) -> Result<TraceRun> {
    if !(2..=MOST_TIMES).contains(&count) {
        fail!("--times {count}: a trace printout takes 2 to {MOST_TIMES} times");
    }
    if let Err(rule) = check("duty", duty) {
        fail!("--duty {duty}: {rule}");
    }
    let stress = |mode: &Mode| stress_in(mode, Some(held), duty);
    let source = Source::load(path)?;
    let mut segments = 1;
    let mut previous: Option<Vec<(f64, f64, f64)>> = None;
    let rows = loop {
        let nbti = source.written_out(&params.nbti, &stress, segments)?;
        let pbti = source.written_out(&params.pbti, &stress, segments)?;
        let total = nbti.total_seconds();
        let mut wanted: Vec<f64> = (0..count).map(|index| index as f64 / (count - 1) as f64).flat_map(|fraction| [total * 10f64.powf(-9.0 * (1.0 - fraction)), total * fraction]).collect();
        wanted.sort_by(f64::total_cmp);
        let mut instants: Vec<Instant> = Vec::new();
        for seconds in wanted {
            let instant = nbti.instant_at(seconds)?;
            if instants.last() != Some(&instant) {
                instants.push(instant);
            }
        }
        let times: Vec<f64> = instants.iter().map(|instant| nbti.seconds_at(instant)).collect();
        let nbti_shifts = nbti.shifts(params.nbti.n, &instants, true)?;
        let pbti_shifts = pbti.shifts(params.pbti.n, &instants, true)?;
        let rows: Vec<(f64, f64, f64)> = times.into_iter().zip(nbti_shifts).zip(pbti_shifts).map(|((time, nbti), pbti)| (time, nbti, pbti)).collect();
        let ramped = nbti.pattern.iter().chain(&nbti.first).any(|piece| piece.ramp);
        let settled = match &previous {
            Some(before) if before.len() == rows.len() => before.iter().zip(&rows).all(|(old, new)| (old.1 - new.1).abs() <= RAMP_TOLERANCE * new.1.abs() && (old.2 - new.2).abs() <= RAMP_TOLERANCE * new.2.abs()),
            _ => false,
        };
        if !ramped || settled {
            if !ramped {
                segments = 0;
            }
            break rows;
        }
        if segments >= MOST_RAMP_SEGMENTS {
            fail!("{}: the printed shifts still move by more than {RAMP_TOLERANCE:e} of themselves with the ramps cut into {segments} segments", path.display());
        }
        previous = Some(rows);
        segments *= 2;
    };

    for (time, nbti, pbti) in &rows {
        for (kind, volts) in [(Kind::Pfet, nbti), (Kind::Nfet, pbti)] {
            if *volts > SHIFT_MAX_V {
                fail!(
                    "{}: the {} shift reaches {:.1} mV at {time:.4e} s, above the {:.0} mV that every cell can still switch with; {}",
                    path.display(),
                    kind.mechanism_name(),
                    volts * 1e3,
                    SHIFT_MAX_V * 1e3,
                    parameter_words(params, kind, None)
                );
            }
        }
    }

    let name = path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
    let held_words = if held { "stressed" } else { "relaxed" };
    let ramp_words = if segments == 0 { "no ramps".to_string() } else { format!("ramps cut into {segments} segments") };
    let mut csv = format!("# Threshold shift over {name} at the bottom of each cycle, written by kilodaydrift bti trace.\n");
    csv += &format!("# {}\n", params.provenance());
    csv += &format!("# The parameters are assumed. Duty {duty} in AC rows, device {held_words} in clock-gated rows, {ramp_words}.\n");
    csv += "time_s,nbti_mv,pbti_mv\n";
    for (time, nbti, pbti) in &rows {
        csv += &format!("{time:.6e},{:.6},{:.6}\n", nbti * 1e3, pbti * 1e3);
    }
    let series = [
        Series { name: "NBTI (pfet)".into(), colour: "#c0392b", points: rows.iter().map(|row| (row.0, row.1 * 1e3)).collect() },
        Series { name: "PBTI (nfet)".into(), colour: "#2471a3", points: rows.iter().map(|row| (row.0, row.2 * 1e3)).collect() },
    ];
    let svg = plot::log_x(
        &format!("Threshold shift over {name}, duty {duty}, assumed BTI parameters"),
        "time (s)",
        "shift (mV)",
        &series,
        &format!("Parameters assumed: {}", params.provenance()),
    );
    Ok(TraceRun { csv, svg })
}

/// The shipped missions' shifts at duty 0.5 beside DC stress through every mode, and the AC to
/// DC ratio at the paper's 200 MHz and 110 C, for comparison with its statement of about 40%.
pub fn missions(root: &Path, params: &Params) -> Result<String> {
    let mut text = format!("Shifts of the shipped missions, for comparison only. {}\n\n", params.provenance());
    text += "AC is each device stressed for the probability of its gate condition (0.5 in every shipped mode) and held stressed where the clock is gated; DC is stress through every mode.\n\n";
    text += "| mission | mode | NBTI AC (mV) | NBTI DC (mV) | NBTI AC/DC | PBTI AC (mV) | PBTI DC (mV) | PBTI AC/DC | ramp segments |\n|---|---|---|---|---|---|---|---|---|\n";
    for name in ["orbit", "hold"] {
        let mission = Mission::load(&root.join("missions").join(format!("{name}.toml")))?;
        for mode in &mission.modes {
            let mut cells = Vec::new();
            let mut segments = 0;
            for kind in [Kind::Pfet, Kind::Nfet] {
                let ac = |mode: &Mode| stress_in(mode, Some(true), if kind == Kind::Nfet { mode.signal_probability } else { 1.0 - mode.signal_probability });
                let dc = |_: &Mode| Ok(Stress::Dc);
                let ac_shift = mode_shift(&mission, params, kind, &mode.name, &ac)?;
                let dc_shift = mode_shift(&mission, params, kind, &mode.name, &dc)?;
                segments = segments.max(ac_shift.ramp_segments).max(dc_shift.ramp_segments);
                cells.push(format!("{:.2} | {:.2} | {:.3}", ac_shift.volts * 1e3, dc_shift.volts * 1e3, ac_shift.volts / dc_shift.volts));
            }
            text += &format!("| {name} | {} | {} | {} | {segments} |\n", mode.name, cells[0], cells[1]);
        }
    }
    let seconds = PAPER_YEARS * SECONDS_PER_YEAR;
    let period = 1.0 / 200e6;
    text += "\nAt 200 MHz with duty 0.5 for 5 years, the AC to DC ratio does not depend on supply or temperature, because K cancels:\n\n";
    for (name, mechanism) in [("NBTI", &params.nbti), ("PBTI", &params.pbti)] {
        let ratio = duty_stress(mechanism.n, 0.5, period, seconds / period) / sums::dc(mechanism.n, seconds);
        text += &format!("- {name} (n = {}): AC/DC = {ratio:.4}\n", mechanism.n);
    }
    text += "\nThe paper states that AC stress gives about 40% of the DC shift at 200 MHz and 110 C. The superposition sum tends to the duty for large m, so with these assumed parameters it gives 50%.\n";
    Ok(text)
}

/// Timings of the sums on one core. Not a test: the figures go to the engine's run summary.
pub fn bench(root: &Path, params: &Params) -> Result<String> {
    let mut text = String::new();
    let n = params.nbti.n;

    // PAPER'S CASE
    let m = cycles(PAPER_YEARS * SECONDS_PER_YEAR, PAPER_CLOCK_HZ, PAPER_ACTIVITY);
    let period = 1.0 / (PAPER_CLOCK_HZ * PAPER_ACTIVITY);
    let repeats = 10_000;
    let terms = sums::terms();
    let clock = Clock::now();
    let mut keep = 0.0;
    for _ in 0..repeats {
        keep += duty_stress(black_box(n), black_box(0.5), period, black_box(m));
    }
    let seconds = clock.elapsed().as_secs_f64() / repeats as f64;
    let per_sum = (sums::terms() - terms) as f64 / repeats as f64;
    text += &format!("| paper's case, m = {m:e}, duty 0.5, n = {n} | {:.2} us per sum | {per_sum:.0} terms | {:.1} ns per term |\n", seconds * 1e6, seconds / per_sum * 1e9);

    // DIRECT SUM AT ONE MILLION
    let clock = Clock::now();
    let mut direct = Compensated::default();
    for index in 1..=1_000_000u64 {
        direct.add(power_difference(black_box(n), 0.5, index as f64));
    }
    let direct_seconds = clock.elapsed().as_secs_f64();
    let clock = Clock::now();
    let mut closed = 0.0;
    for _ in 0..repeats {
        closed = train_sum(black_box(n), black_box(0.5), 1.0, black_box(1e6));
    }
    let closed_seconds = clock.elapsed().as_secs_f64() / repeats as f64;
    text += &format!(
        "| m = 1e6, duty 0.5: direct compensated sum against the closed form | {:.2} ms against {:.2} us | ratio {:.0} | relative difference {:.1e} |\n",
        direct_seconds * 1e3,
        closed_seconds * 1e6,
        direct_seconds / closed_seconds,
        (closed - direct.value()).abs() / direct.value()
    );

    // ORBIT AT TEN THOUSAND TIMES
    let orbit = Mission::load(&root.join("missions/orbit.toml"))?;
    for (name, mechanism) in [("NBTI", &params.nbti), ("PBTI", &params.pbti)] {
        let stress = |mode: &Mode| stress_in(mode, Some(true), 0.5);
        let written = schedule(&orbit, mechanism, &stress, 2)?;
        let total = written.total_seconds();
        let mut instants = Vec::new();
        for index in 0..10_000 {
            instants.push(written.instant_at(total * (index as f64 + 0.5) / 10_000.0)?);
        }
        let terms = sums::terms();
        let clock = Clock::now();
        for instant in &instants {
            keep += written.shift(mechanism.n, instant, true)?;
        }
        let seconds = clock.elapsed().as_secs_f64();
        let count = (sums::terms() - terms) as f64;
        text += &format!("| orbit, {name}, duty 0.5, 1e4 times on one core | {seconds:.3} s | {:.0} terms per time | {:.1} ns per term |\n", count / 1e4, seconds / count * 1e9);
    }
    if !keep.is_finite() {
        fail!("a timed sum was not finite");
    }

    // AGREEMENT
    let mut worst: f64 = 0.0;
    for n in [0.1, 0.2, 0.5] {
        for d in [0.05, 0.5, 0.95] {
            let mut running = Compensated::default();
            for m in 1..=1_000_000u64 {
                running.add(power_difference(n, d, m as f64));
                if m <= 2048 || m % 997 == 0 {
                    worst = worst.max((train_sum(n, d, 1.0, m as f64) - running.value()).abs() / running.value());
                }
            }
        }
    }
    text += &format!("| closed form against a running compensated sum, every m to 2048 and every 997th to 1e6, n 0.1 0.2 0.5, d 0.05 0.5 0.95 | worst relative difference {worst:.1e} | | |\n");
    let mut worst: f64 = 0.0;
    for (kind, mechanism) in [(Kind::Pfet, &params.nbti), (Kind::Nfet, &params.pbti)] {
        let stress = |mode: &Mode| stress_in(mode, Some(true), 0.5);
        let written = schedule(&orbit, mechanism, &stress, 2)?;
        for mode in ["nominal", "safe"] {
            let found = mode_shift(&orbit, params, kind, mode, &stress)?;
            let instant = written.instant_at(found.seconds)?;
            let direct = written.shift(mechanism.n, &instant, false)?;
            worst = worst.max((written.shift(mechanism.n, &instant, true)? - direct).abs() / direct);
        }
    }
    text += &format!("| orbit, sum over repetitions against every step added, at the largest shift of each mode, NBTI and PBTI | worst relative difference {worst:.1e} | | |\n");
    Ok(text)
}
