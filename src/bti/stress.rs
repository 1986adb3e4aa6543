use crate::bti::schedule::{carry_phase, At, Instant, Piece, Schedule, Stress, MOST_CYCLES};
use crate::bti::trace::Trace;
use crate::bti::{prefactor, Kind, Mechanism, Params, SHIFT_MAX_V};
use crate::mission::{Mission, Mode};
use crate::{fail, greatest, Result};

/// Log-spaced samples from each end of a piece, besides the ends themselves. A ramp piece is one
/// of many short slices, so it takes fewer.
const SAMPLES: usize = 64;
const RAMP_SAMPLES: usize = 8;

/// Steps of the ternary search around a sample larger than its neighbours, and how many of the
/// largest such samples are searched.
const SEARCH_STEPS: usize = 80;
const MOST_PEAKS: usize = 4;

/// The ramp is cut finely enough once doubling its segments moves the shift by less than this
/// fraction (0.01 percentage point).
pub const RAMP_TOLERANCE: f64 = 1e-4;

/// Ramp segment counts are doubled up to this many.
pub const MOST_RAMP_SEGMENTS: usize = 1024;

/// A device's largest shift while the chip is in one mode in the last pattern.
#[derive(Clone, Debug, PartialEq)]
pub struct ModeShift {
    pub volts: f64,
    pub seconds: f64,         // when it is reached, from the start of the mission
    pub ramp_segments: usize, // 0 where the schedule has no ramp
}

/// How a device is stressed in a mode: for the whole mode or not at all where the clock is
/// stopped (`held` is its gate condition in the held input state), else for its duty.
pub fn stress_in(mode: &Mode, held: Option<bool>, duty: f64) -> Result<Stress> {
    if mode.is_static() {
        return match held {
            Some(true) => Ok(Stress::Dc),
            Some(false) => Ok(Stress::Relaxed),
            None => fail!("mode '{}' is static, so a device's stress needs the held input state, and none was given", mode.name),
        };
    }
    Stress::ac(1.0 / (mode.clock_hz * mode.activity), duty)
}

/// The mission written out as pieces of constant supply for one mechanism. A ramp into a step
/// is cut into `ramp_segments` pieces, each at its midpoint voltage with the step's own
/// temperature and stress.
pub fn schedule(mission: &Mission, mechanism: &Mechanism, stress: &dyn Fn(&Mode) -> Result<Stress>, ramp_segments: usize) -> Result<Schedule> {
    let file = mission.path.display().to_string();
    if let Some(trace) = &mission.trace {
        return trace_schedule(trace, mechanism, stress, &|name| mission.mode(name));
    }

    let count = mission.pattern.len();
    let repetition = |ramp_first: bool| -> Result<Vec<Piece>> {
        let mut pieces = Vec::new();
        let mut start = 0.0;
        for (index, step) in mission.pattern.iter().enumerate() {
            let mode = &mission.modes[step.mode];
            let before = &mission.modes[mission.pattern[(index + count - 1) % count].mode];
            let end = start + step.seconds;
            let stress = stress(mode)?;
            let label = format!("{file}: step {} ({})", index + 1, mode.name);
            let mut main = start;
            if mission.ramp_seconds > 0.0 && (index > 0 || ramp_first) && before.vdd != mode.vdd {
                let share = mission.ramp_seconds / ramp_segments as f64;
                for segment in 0..ramp_segments {
                    let vdd = before.vdd + (mode.vdd - before.vdd) * (segment as f64 + 0.5) / ramp_segments as f64;
                    let k = prefactor(mechanism, vdd, mode.temp).map_err(|problem| crate::error(format!("{label}, ramp segment {}: {problem}", segment + 1)))?;
                    let (from, to) = (start + share * segment as f64, start + share * (segment + 1) as f64);
                    pieces.push(Piece { start: from, end: to, k, stress, mode: step.mode, ramp: true, phase: 0.0, label: format!("{label}, ramp segment {} of {ramp_segments}", segment + 1) });
                }
                main = start + mission.ramp_seconds;
            }
            let k = prefactor(mechanism, mode.vdd, mode.temp).map_err(|problem| crate::error(format!("{label}: {problem}")))?;
            pieces.push(Piece { start: main, end, k, stress, mode: step.mode, ramp: false, phase: 0.0, label });
            start = end;
        }
        Ok(finished(pieces))
    };

    let cut = |pieces: Vec<Piece>, length: f64| -> Vec<Piece> {
        let mut kept: Vec<Piece> = pieces
            .into_iter()
            .filter(|piece| piece.start < length)
            .map(|mut piece| {
                piece.end = piece.end.min(length);
                piece
            })
            .collect();
        carry_phase(&mut kept);
        kept
    };
    let (whole, rest) = mission.repetitions();
    let first = repetition(false)?;
    let pattern = repetition(true)?;
    let period = mission.pattern_seconds();
    if whole == 0 {
        return Ok(Schedule { first: cut(first, rest), pattern, period, repetitions: 1, tail: Vec::new() });
    }
    let tail = if rest > 0.0 { cut(pattern.clone(), rest) } else { Vec::new() };
    Ok(Schedule { first, pattern, period, repetitions: whole, tail })
}

/// Splits AC pieces longer than MOST_CYCLES at whole cycles and runs the clock through them.
fn finished(pieces: Vec<Piece>) -> Vec<Piece> {
    let mut out = Vec::with_capacity(pieces.len());
    for piece in pieces {
        let Stress::Ac { period, .. } = piece.stress else {
            out.push(piece);
            continue;
        };
        let cycles = (piece.end - piece.start) / period;
        if cycles <= MOST_CYCLES {
            out.push(piece);
            continue;
        }
        let parts = (cycles / MOST_CYCLES).ceil();
        let share = (cycles / parts).floor() * period;
        for part in 0..parts as usize {
            let start = piece.start + share * part as f64;
            let end = if part + 1 == parts as usize { piece.end } else { piece.start + share * (part + 1) as f64 };
            out.push(Piece { start, end, label: format!("{}, part {} of {parts}", piece.label, part + 1), ..piece.clone() });
        }
    }
    carry_phase(&mut out);
    out
}

/// A trace written out as one repetition of pieces, one per row.
pub fn trace_schedule(trace: &Trace, mechanism: &Mechanism, stress: &dyn Fn(&Mode) -> Result<Stress>, mode_of: &dyn Fn(&str) -> Result<usize>) -> Result<Schedule> {
    let mut pieces = Vec::new();
    let mut start = 0.0;
    for row in &trace.rows {
        let end = start + row.seconds;
        let label = format!("{}:{} ({})", trace.path.display(), row.line, row.mode.name);
        let k = prefactor(mechanism, row.mode.vdd, row.mode.temp).map_err(|problem| crate::error(format!("{label}: {problem}")))?;
        pieces.push(Piece { start, end, k, stress: stress(&row.mode)?, mode: mode_of(&row.mode.name)?, ramp: false, phase: 0.0, label });
        start = end;
    }
    Ok(Schedule { first: finished(pieces), pattern: Vec::new(), period: start, repetitions: 1, tail: Vec::new() })
}

/// The parameters behind a shift, each with its factor of K at a mode's supply and temperature
/// where one is given, so that the one that drives a shift too far can be read off (ea = 0 gives a
/// factor of 1).
pub fn parameter_words(params: &Params, kind: Kind, mode: Option<&Mode>) -> String {
    let mechanism = kind.mechanism(params);
    let table = match kind {
        Kind::Nfet => "pbti",
        Kind::Pfet => "nbti",
    };
    let mut text = format!("{} [{table}] sets a = {:e}, gamma = {}, ea = {} and n = {}", params.path.display(), mechanism.a, mechanism.gamma, mechanism.ea, mechanism.n);
    if let Some(mode) = mode {
        let kelvin = mode.temp + 273.15;
        text += &format!(
            ", so K = a x exp(gamma V) x exp(-ea/kT) = {:e} x {} x {} at {} V and {} C",
            mechanism.a,
            significant((mechanism.gamma * mode.vdd).exp()),
            significant((-mechanism.ea / (crate::bti::BOLTZMANN_EV_PER_K * kelvin)).exp()),
            mode.vdd,
            mode.temp
        );
    }
    text
}

/// Five significant figures without trailing zeros, so that a factor of exactly 1 reads as 1.
fn significant(value: f64) -> String {
    let text = format!("{:.4e}", value);
    let parsed: f64 = text.parse().unwrap_or(value);
    format!("{parsed}")
}

/// The largest shift of one device while the chip is in `mode` within the last pattern of the
/// mission (the last pattern length before its end, or the whole of a trace). Within an AC piece
/// only cycle bottoms count, as in the paper, because a device has just relaxed when it switches.
/// The ramps are cut into more segments until the result settles.
pub fn mode_shift(mission: &Mission, params: &Params, kind: Kind, mode: &str, stress: &dyn Fn(&Mode) -> Result<Stress>) -> Result<ModeShift> {
    let target = mission.mode(mode)?;
    let mechanism = kind.mechanism(params);
    let file = mission.path.display().to_string();
    let named = |problem: crate::Error| {
        let place = if problem.0.contains(&file) { String::new() } else { format!("{file}: ") };
        crate::error(format!("{place}mode '{mode}', {}: {problem}", kind.mechanism_name()))
    };
    let mut segments = 1;
    let written = schedule(mission, mechanism, stress, segments)?;
    let ramped = written.first.iter().chain(&written.pattern).any(|piece| piece.ramp);
    let mut found = largest_in(&written, mechanism.n, target).map_err(named)?;
    if ramped {
        loop {
            if segments >= MOST_RAMP_SEGMENTS {
                fail!("{}: the {} shift in mode '{mode}' still moves by more than {RAMP_TOLERANCE:e} of itself with the ramps cut into {segments} segments", mission.path.display(), kind.mechanism_name());
            }
            segments *= 2;
            let next = largest_in(&schedule(mission, mechanism, stress, segments)?, mechanism.n, target).map_err(named)?;
            let moved = (next.volts - found.volts).abs();
            found = next;
            if moved <= RAMP_TOLERANCE * found.volts.abs() {
                break;
            }
        }
    }
    let Some(found) = found.volts.is_finite().then_some(found) else {
        fail!("{}: the {} shift in mode '{mode}' is not finite", mission.path.display(), kind.mechanism_name());
    };
    if found.volts > SHIFT_MAX_V {
        fail!(
            "{}: the {} shift in mode '{mode}' is {:.1} mV, above the {:.0} mV that every cell can still switch with; {}",
            mission.path.display(),
            kind.mechanism_name(),
            found.volts * 1e3,
            SHIFT_MAX_V * 1e3,
            parameter_words(params, kind, Some(&mission.modes[target]))
        );
    }
    Ok(ModeShift { ramp_segments: if ramped { segments } else { 0 }, ..found })
}

/// The largest shift at the instants of one mode in the last pattern: the instant the mode is
/// entered, the cycle bottoms of its AC pieces, ramps included, and any time in its static pieces.
/// A ramp piece is one of many short slices, so each offers its last bottom (or its end) and only
/// the best of them is searched. A mode that never finishes a cycle in the last pattern is read at
/// the starts and ends of its pieces.
pub fn largest_in(schedule: &Schedule, n: f64, target: usize) -> Result<ModeShift> {
    let last = schedule.last_repetition();
    let window = if schedule.tail.is_empty() {
        vec![(last, 0.0)]
    } else {
        let cut = schedule.tail.last().map_or(0.0, |piece| piece.end);
        vec![(last - 1, cut), (last, 0.0)]
    };
    let mut found = Vec::new();
    let mut ramps: Vec<(f64, (f64, usize, usize, f64))> = Vec::new(); // value, and time, repetition, piece, lower
    let mut edges = Vec::new();
    for (repetition, from) in window.iter().copied() {
        let pieces = schedule.pieces(repetition);
        for (index, piece) in pieces.iter().enumerate().filter(|(_, piece)| piece.mode == target && piece.end > from) {
            let value = |at: At| schedule.shift(n, &Instant { repetition, piece: index, at }, true);
            let when = |at: At| schedule.seconds_at(&Instant { repetition, piece: index, at });
            let before = match (index, repetition) {
                (0, 0) => None,
                (0, _) => schedule.pieces(repetition - 1).last(),
                _ => pieces.get(index - 1),
            };
            let entered = before.is_none_or(|before| before.mode != target);
            if entered && piece.start >= from {
                found.push((value(At::Seconds(0.0))?, when(At::Seconds(0.0))));
            }
            let lower = (from - piece.start).max(0.0);
            edges.push((repetition, index, At::Seconds(lower)));
            edges.push((repetition, index, At::Seconds(piece.end - piece.start)));
            let Some((low, high, discrete)) = range(piece, lower, entered) else {
                continue;
            };
            let at = |point: f64| if discrete { At::Cycles(point) } else { At::Seconds(point) };
            if piece.ramp {
                ramps.push((value(at(high))?, (when(at(high)), repetition, index, lower)));
                continue;
            }
            let (volts, point) = search(&value, low, high, discrete, SAMPLES)?;
            found.push((volts, when(point)));
        }
    }
    if let Some((volts, (seconds, repetition, index, lower))) = largest_of(&ramps)? {
        found.push((volts, seconds));
        let piece = &schedule.pieces(repetition)[index];
        let value = |at: At| schedule.shift(n, &Instant { repetition, piece: index, at }, true);
        if let Some((low, high, discrete)) = range(piece, lower, false) {
            let (volts, point) = search(&value, low, high, discrete, RAMP_SAMPLES)?;
            found.push((volts, schedule.seconds_at(&Instant { repetition, piece: index, at: point })));
        }
    }
    if found.is_empty() {
        for (repetition, index, at) in edges {
            let instant = Instant { repetition, piece: index, at };
            found.push((schedule.shift(n, &instant, true)?, schedule.seconds_at(&instant)));
        }
    }
    match largest_of(&found)? {
        Some((volts, seconds)) => Ok(ModeShift { volts, seconds, ramp_segments: 0 }),
        None => fail!("the mode has no instant in the last pattern"),
    }
}

/// Where a piece is searched from `lower` seconds on: its cycle bottoms in whole cycles, or any
/// time of a static piece. A start that carries on from the same mode can lie inside a stress
/// pulse, so it counts only where the mode is entered or the piece begins partway into a cycle.
fn range(piece: &Piece, lower: f64, entered: bool) -> Option<(f64, f64, bool)> {
    match piece.stress {
        Stress::Ac { period, .. } => {
            let (whole, _) = piece.cycles();
            let earliest = if piece.phase > 0.0 || entered { 0.0 } else { 1.0 };
            let first = (lower / period - piece.origin()).ceil().max(earliest);
            (whole >= 0.0 && first <= whole).then_some((first, whole, true))
        }
        _ => Some((lower, piece.end - piece.start, false)),
    }
}

/// The largest value and what goes with it, refusing a NaN anywhere among the values.
pub fn largest_of<T: Copy>(values: &[(f64, T)]) -> Result<Option<(f64, T)>> {
    let Some(most) = greatest(values.iter().map(|(value, _)| *value))? else {
        return Ok(None);
    };
    Ok(values.iter().find(|(value, _)| *value == most).copied())
}

/// Samples log-spaced from both ends of a range, then a ternary search between the neighbours of
/// each sample that is larger than both of its own. A discrete range is of whole cycles.
fn search(value: &dyn Fn(At) -> Result<f64>, low: f64, high: f64, discrete: bool, samples: usize) -> Result<(f64, At)> {
    let at = |point: f64| if discrete { At::Cycles(point) } else { At::Seconds(point) };
    let snap = |point: f64| if discrete { point.round().clamp(low, high) } else { point.clamp(low, high) };

    let mut points = vec![low, high];
    for index in 0..=samples {
        let fraction = 10f64.powf(-6.0 * (1.0 - index as f64 / samples as f64));
        points.push(snap(low + (high - low) * fraction));
        points.push(snap(high - (high - low) * fraction));
    }
    points.sort_by(f64::total_cmp);
    points.dedup();
    let mut tried = Vec::with_capacity(points.len() + 2 * SEARCH_STEPS);
    for point in &points {
        tried.push((value(at(*point))?, *point));
    }
    largest_of(&tried)?;
    let mut peaks: Vec<usize> = (0..points.len()).filter(|index| (*index == 0 || tried[*index].0 > tried[index - 1].0) && (*index + 1 == points.len() || tried[*index].0 >= tried[index + 1].0)).collect();
    peaks.sort_by(|a, b| tried[*b].0.total_cmp(&tried[*a].0));
    for peak in peaks.into_iter().take(MOST_PEAKS) {
        let (mut left, mut right) = (points[peak.saturating_sub(1)], points[(peak + 1).min(points.len() - 1)]);
        for _ in 0..SEARCH_STEPS {
            if right - left <= if discrete { 2.0 } else { 0.0 } {
                break;
            }
            let (one, two) = (snap(left + (right - left) / 3.0), snap(right - (right - left) / 3.0));
            let (first, second) = (value(at(one))?, value(at(two))?);
            tried.push((first, one));
            tried.push((second, two));
            if first < second {
                left = one;
            } else {
                right = two;
            }
        }
        if discrete {
            for step in 0..3 {
                let point = left + step as f64;
                if point <= right {
                    tried.push((value(at(point))?, point));
                }
            }
        }
    }
    let (volts, point) = largest_of(&tried)?.unwrap_or((0.0, low));
    Ok((volts, at(point)))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn largest_of_unequal_values_in_both_orders_and_nan_fails() {
        assert_eq!(largest_of(&[(0.035, 1), (0.0599, 2)]).unwrap(), Some((0.0599, 2)));
        assert_eq!(largest_of(&[(0.0599, 2), (0.035, 1)]).unwrap(), Some((0.0599, 2)));
        assert!(largest_of(&[(f64::NAN, 1), (0.035, 2)]).is_err());
        assert!(largest_of(&[(0.035, 2), (f64::NAN, 1)]).is_err());
        assert_eq!(largest_of::<u8>(&[]).unwrap(), None);
    }
}
