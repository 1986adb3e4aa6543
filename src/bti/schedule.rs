use crate::bti::sums::{falling, power_difference, train_sum, Compensated};
use crate::{fail, Result};

/// Older repetitions added piece by piece before the Euler-Maclaurin sum over the rest.
pub const DIRECT_REPETITIONS: usize = 2;

/// Below this many older repetitions the sum over them is not worth its setup, so they are added
/// piece by piece as well.
const SHORTEST_SUM: usize = 8;

/// Cycle counts within this of a whole number are taken as whole, so that a step of 3900 s at a
/// period that is not a binary fraction does not end in a sliver of a pulse.
const WHOLE_CYCLE: f64 = 1e-9;
const MOST_TOLERANCE: f64 = 0.25;

/// An AC piece holds at most this many cycles, below 2^53, so that a cycle count and the count one
/// below it stay apart in a double. Longer stretches are written as several pieces.
pub const MOST_CYCLES: f64 = 8e15;

/// How a device is stressed through one piece of the schedule.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Stress {
    Relaxed,
    Dc,
    Ac { period: f64, duty: f64 }, // stress for duty x period at the start of every period
}

impl Stress {
    /// AC stress, with duty 0 relaxed and duty 1 the DC case.
    pub fn ac(period: f64, duty: f64) -> Result<Stress> {
        if !(0.0..=1.0).contains(&duty) {
            fail!("a duty of {duty} lies outside 0 to 1");
        }
        if !(period > 0.0) || !period.is_finite() {
            fail!("an AC period of {period} s is not a positive finite time");
        }
        Ok(match duty {
            0.0 => Stress::Relaxed,
            1.0 => Stress::Dc,
            _ => Stress::Ac { period, duty },
        })
    }
}

/// One stretch of constant supply and temperature, with times from the start of its repetition.
#[derive(Clone, Debug)]
pub struct Piece {
    pub start: f64,
    pub end: f64,
    pub k: f64,
    pub stress: Stress,
    pub mode: usize,
    pub ramp: bool,
    pub phase: f64, // cycles of the clock already run at the start, within 0 to 1
    pub label: String,
}

/// A time given within a piece, in cycles for an AC piece so that the bottom of a cycle is hit
/// exactly, else in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum At {
    Seconds(f64),
    Cycles(f64),
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Instant {
    pub repetition: usize,
    pub piece: usize,
    pub at: At,
}

impl Piece {
    pub fn seconds(&self, at: At) -> f64 {
        match (at, self.stress) {
            (At::Seconds(seconds), _) => seconds,
            (At::Cycles(cycles), Stress::Ac { period, .. }) => (cycles + self.origin()) * period,
            (At::Cycles(cycles), _) => cycles,
        }
    }

    /// Cycle counts closer than this to a whole number are whole. Besides WHOLE_CYCLE it covers
    /// the rounding of the piece's two ends, which grows with their distance from time zero. It
    /// stays below half a cycle, so that a whole count is never rounded up.
    fn tolerance(&self) -> f64 {
        match self.stress {
            Stress::Ac { period, .. } => WHOLE_CYCLE.max(8.0 * f64::EPSILON * (self.start.abs() + self.end.abs()) / period).min(MOST_TOLERANCE),
            _ => WHOLE_CYCLE,
        }
    }

    /// The piece's length in its own cycles.
    fn span(&self) -> f64 {
        match self.stress {
            Stress::Ac { period, .. } => (self.end - self.start) / period,
            _ => 0.0,
        }
    }

    /// Where the piece's own train of whole cycles starts, in cycles: after the cycle that was
    /// in progress when the piece began.
    pub fn origin(&self) -> f64 {
        if self.phase > 0.0 {
            1.0 - self.phase
        } else {
            0.0
        }
    }

    /// The stress left in the cycle in progress at the start, in cycles.
    fn head(&self) -> f64 {
        match self.stress {
            Stress::Ac { duty, .. } if self.phase > 0.0 && self.phase < duty => self.to_end(duty - self.phase, self.span()),
            _ => 0.0,
        }
    }

    /// A pulse of `width` cycles in a piece that ends `left` cycles after the pulse starts. Where
    /// the pulse ends past the piece or within the rounding of the cycle counts before it, it is
    /// cut at the piece's end. With n = 0.2, a pulse read as ending 2e-16 cycles before the end of
    /// its piece loses 7e-4 of its contribution at the next piece's first instant.
    fn to_end(&self, width: f64, left: f64) -> f64 {
        let Stress::Ac { period, .. } = self.stress else {
            return width.min(left);
        };
        let rounding = 8.0 * f64::EPSILON * ((self.start.abs() + self.end.abs()) / period + self.span().abs() + 1.0);
        if width >= left - rounding {
            left
        } else {
            width
        }
    }

    /// Whole cycles of the piece's own train, and the stress width of its cut last cycle, in
    /// periods. A cycle bottom of the piece is At::Cycles(k) for k from 0 to the whole count.
    pub fn cycles(&self) -> (f64, f64) {
        let (whole, _, cut) = self.layout();
        (whole, cut)
    }

    /// Whole cycles, what is left after them in cycles (0 where it rounds away), and the stress
    /// width of that cut cycle. The whole count is -1 where the piece ends before its first bottom.
    fn layout(&self) -> (f64, f64, f64) {
        let Stress::Ac { duty, .. } = self.stress else {
            return (0.0, 0.0, 0.0);
        };
        let cycles = self.span() - self.origin();
        let tolerance = self.tolerance();
        if cycles < -tolerance {
            return (-1.0, 0.0, 0.0);
        }
        let mut whole = cycles.floor().max(0.0);
        if cycles - whole > 1.0 - tolerance {
            whole += 1.0;
        }
        let rest = cycles - whole;
        if rest < tolerance {
            (whole, 0.0, 0.0)
        } else {
            (whole, rest, self.to_end(duty, rest))
        }
    }

    fn countable(&self) -> Result<()> {
        if self.span() > MOST_CYCLES + 2.0 {
            fail!("{}: {:e} cycles are more than the {MOST_CYCLES:e} that a double counts one by one, so the step must be written as several pieces", self.label, self.span());
        }
        Ok(())
    }

    /// The clock's phase at the end of the piece, 0 after a piece that is not AC.
    pub fn end_phase(&self) -> f64 {
        if !matches!(self.stress, Stress::Ac { .. }) {
            return 0.0;
        }
        let total = self.phase + self.span();
        if (total - total.round()).abs() <= self.tolerance() {
            0.0
        } else {
            total - total.floor()
        }
    }

    /// The piece's contribution, or its derivative of the given order in time (-1 for the
    /// antiderivative), at a time from the piece's start.
    pub fn value(&self, n: f64, at: At, order: i32) -> Result<f64> {
        let p = n - order as f64;
        let inside = |what: &str| -> Result<()> {
            if order != 0 {
                fail!("{}: a derivative of order {order} was asked for inside {what}, where the sum is not smooth", self.label);
            }
            Ok(())
        };
        match self.stress {
            Stress::Relaxed => Ok(0.0),
            Stress::Dc => {
                let since = self.seconds(at);
                if since <= 0.0 {
                    return Ok(0.0);
                }
                let width = self.end - self.start;
                if since >= width {
                    return Ok(self.k * falling(n, order) * power_difference(p, width, since));
                }
                inside("a stress pulse")?;
                Ok(self.k * since.powf(n))
            }
            Stress::Ac { period, duty } => {
                self.countable()?;
                let (within, own) = match at {
                    At::Seconds(seconds) => (seconds / period, seconds / period - self.origin()),
                    At::Cycles(cycles) => (cycles + self.origin(), cycles),
                };
                if within <= 0.0 {
                    return Ok(0.0);
                }
                let mut sum = Compensated::default();
                let head = self.head();
                if head > 0.0 {
                    if within >= head {
                        sum.add(power_difference(p, head, within));
                    } else {
                        inside("the stress left in the cycle in progress")?;
                        sum.add(within.powf(n));
                    }
                }
                let (whole, cut) = self.cycles();
                let mut next = 0.0;
                if whole >= 1.0 && own >= duty {
                    // (own - duty) can round up to a whole number, past the pulse that has just ended
                    let mut ended = (own - duty).floor().min(whole - 1.0);
                    for _ in 0..2 {
                        if ended >= 0.0 && own - ended < duty {
                            ended -= 1.0;
                        }
                    }
                    if ended >= 0.0 && own - ended < duty {
                        fail!("{}: {own} cycles in, the pulse that has just ended can't be told apart in a double", self.label);
                    }
                    if ended >= 0.0 {
                        sum.add(train_sum(p, duty, own - ended, ended + 1.0));
                        next = ended + 1.0;
                    }
                }
                if next < whole && own > next {
                    inside("a stress pulse")?;
                    sum.add((own - next).powf(n));
                }
                if cut > 0.0 && own > whole {
                    let since = own - whole;
                    if since >= cut {
                        sum.add(power_difference(p, cut, since));
                    } else {
                        inside("the cut last pulse")?;
                        sum.add(since.powf(n));
                    }
                }
                Ok(self.k * falling(n, order) * period.powf(p) * sum.value())
            }
        }
    }

    /// The contribution of a piece that has ended, seen `since_start` and `since_end` seconds after
    /// its two ends. The gap to the end is passed on its own because a DC piece years long, seen
    /// nanoseconds after it ended, would lose that gap in the rounding of the first.
    pub fn after(&self, n: f64, since_start: f64, since_end: f64, order: i32) -> Result<f64> {
        let p = n - order as f64;
        match self.stress {
            Stress::Dc if since_end >= 0.0 && since_end < 0.5 * since_start => Ok(self.k * falling(n, order) * (since_start.powf(p) - since_end.powf(p))),
            Stress::Ac { period, duty } if since_end >= 0.0 => {
                // the pulses are placed from the piece's end, where they are nearest
                self.countable()?;
                let (whole, rest, cut) = self.layout();
                let beyond = since_end / period;
                let mut sum = Compensated::default();
                let head = self.head();
                if head > 0.0 {
                    sum.add(power_difference(p, head, since_start / period));
                }
                if whole >= 1.0 {
                    sum.add(train_sum(p, duty, 1.0 + rest + beyond, whole));
                }
                if cut > 0.0 {
                    sum.add(power_difference(p, cut, rest + beyond));
                }
                Ok(self.k * falling(n, order) * period.powf(p) * sum.value())
            }
            _ => self.value(n, At::Seconds(since_start), order),
        }
    }
}

/// Gives each AC piece the clock phase at which the piece before it ended, so that the clock runs
/// on through a ramp and from one AC step or trace row to the next. A piece that is not AC stops
/// it, and the caller starts each repetition at phase 0.
pub fn carry_phase(pieces: &mut [Piece]) {
    let mut phase = 0.0;
    for piece in pieces {
        piece.phase = if matches!(piece.stress, Stress::Ac { .. }) { phase } else { 0.0 };
        phase = piece.end_phase();
    }
}

/// A pattern repeated, with the first repetition on its own (it has no ramp into its first step)
/// and the last one cut at the end of the mission. A trace is one repetition and no pattern.
#[derive(Clone, Debug)]
pub struct Schedule {
    pub first: Vec<Piece>,
    pub pattern: Vec<Piece>,
    pub period: f64,
    pub repetitions: usize, // whole repetitions, the first included
    pub tail: Vec<Piece>,
}

impl Schedule {
    pub fn pieces(&self, repetition: usize) -> &[Piece] {
        if repetition == 0 {
            &self.first
        } else if repetition < self.repetitions {
            &self.pattern
        } else {
            &self.tail
        }
    }

    /// The last repetition that holds any piece.
    pub fn last_repetition(&self) -> usize {
        if self.tail.is_empty() {
            self.repetitions - 1
        } else {
            self.repetitions
        }
    }

    /// An instant's time from the start of the schedule.
    pub fn seconds_at(&self, instant: &Instant) -> f64 {
        let piece = &self.pieces(instant.repetition)[instant.piece];
        instant.repetition as f64 * self.period + piece.start + piece.seconds(instant.at)
    }

    pub fn total_seconds(&self) -> f64 {
        let last = self.last_repetition();
        last as f64 * self.period + self.pieces(last).last().map_or(0.0, |piece| piece.end)
    }

    /// The shift at an instant, in volts. `periodic` sums the older repetitions as one
    /// Euler-Maclaurin sum over the repetition index; without it every piece is added.
    pub fn shift(&self, n: f64, instant: &Instant, periodic: bool) -> Result<f64> {
        let repetition = instant.repetition;
        if repetition > self.last_repetition() {
            fail!("repetition {repetition} lies past the end of the schedule");
        }
        let own = self.pieces(repetition);
        let Some(here) = own.get(instant.piece) else {
            fail!("repetition {repetition} has no piece {}", instant.piece);
        };
        let offset = here.seconds(instant.at);
        let mut sum = Compensated::default();

        for (index, piece) in own.iter().enumerate().take(instant.piece + 1) {
            let value = if index == instant.piece { piece.value(n, instant.at, 0)? } else { piece.after(n, (here.start - piece.start) + offset, (here.start - piece.end) + offset, 0)? };
            sum.add(finite(value, piece, repetition)?);
        }

        let summed = if periodic && repetition > DIRECT_REPETITIONS + SHORTEST_SUM { Some(repetition - DIRECT_REPETITIONS - 1) } else { None };
        // the first repetition and those after the summed ones, without walking the summed ones
        let direct = (0..repetition.min(1)).chain(summed.map_or(1, |last| last + 1)..repetition);
        for older in direct {
            for piece in self.pieces(older) {
                let back = (repetition - older) as f64 * self.period;
                let value = piece.after(n, back + ((here.start - piece.start) + offset), back + ((here.start - piece.end) + offset), 0)?;
                sum.add(finite(value, piece, older)?);
            }
        }
        if let Some(last) = summed {
            sum.add(self.repetition_sum(n, repetition, here.start + offset, last)?);
        }
        let shift = sum.value();
        if !shift.is_finite() {
            fail!("{}, repetition {repetition}: the shift is {shift}", here.label);
        }
        Ok(shift)
    }

    /// Repetitions 1 to `last` seen from `offset` into repetition `repetition`, as the
    /// Euler-Maclaurin sum over the repetition index z of F(z), the contribution of one whole
    /// pattern. Each piece is at least one whole pattern past its end, so F is smooth.
    fn repetition_sum(&self, n: f64, repetition: usize, offset: f64, last: usize) -> Result<f64> {
        let period = self.period;
        let at = |z: f64, order: i32| -> Result<f64> {
            let mut sum = Compensated::default();
            for piece in &self.pattern {
                let back = (repetition as f64 - z) * period;
                sum.add(finite(piece.after(n, back + (offset - piece.start), back + (offset - piece.end), order)?, piece, z as usize)?);
            }
            Ok(sum.value())
        };
        let (a, b) = (1.0, last as f64);
        let slope = |order: i32| (-period).powi(order);
        let mut sum = Compensated::default();
        sum.add((at(a, -1)? - at(b, -1)?) / period);
        sum.add(0.5 * (at(a, 0)? + at(b, 0)?));
        sum.add(slope(1) * (at(b, 1)? - at(a, 1)?) / 12.0);
        sum.add(-slope(3) * (at(b, 3)? - at(a, 3)?) / 720.0);
        sum.add(slope(5) * (at(b, 5)? - at(a, 5)?) / 30240.0);
        Ok(sum.value())
    }

    /// Shifts at many instants, spread over the cores.
    pub fn shifts(&self, n: f64, instants: &[Instant], periodic: bool) -> Result<Vec<f64>> {
        let workers = std::thread::available_parallelism().map_or(1, |count| count.get()).min(instants.len().max(1));
        let chunk = instants.len().div_ceil(workers).max(1);
        let results: Vec<Result<Vec<f64>>> = std::thread::scope(|scope| {
            let handles: Vec<_> = instants.chunks(chunk).map(|part| scope.spawn(move || part.iter().map(|instant| self.shift(n, instant, periodic)).collect::<Result<Vec<f64>>>())).collect();
            handles.into_iter().map(|handle| handle.join().unwrap_or_else(|_| Err(crate::error("a shift worker panicked")))).collect()
        });
        let mut shifts = Vec::with_capacity(instants.len());
        for part in results {
            shifts.extend(part?);
        }
        Ok(shifts)
    }

    /// The instant at a time from the start of the schedule, at the bottom of the cycle that
    /// holds it in an AC piece, or at the piece's start before its first bottom.
    pub fn instant_at(&self, seconds: f64) -> Result<Instant> {
        if !(seconds >= 0.0) || seconds > self.total_seconds() {
            fail!("{seconds} s lies outside the schedule, which lasts {} s", self.total_seconds());
        }
        let repetition = ((seconds / self.period).floor() as usize).min(self.last_repetition());
        let offset = seconds - repetition as f64 * self.period;
        let pieces = self.pieces(repetition);
        let index = pieces.iter().rposition(|piece| piece.start <= offset).unwrap_or(0);
        let Some(piece) = pieces.get(index) else {
            fail!("repetition {repetition} of the schedule holds no piece at {seconds} s");
        };
        let into = (offset - piece.start).max(0.0);
        let at = match piece.stress {
            Stress::Ac { period, .. } => {
                let (whole, _) = piece.cycles();
                let own = (into / period - piece.origin()).floor();
                if whole < 0.0 || own < 0.0 {
                    At::Seconds(0.0)
                } else {
                    At::Cycles(own.min(whole))
                }
            }
            _ => At::Seconds(into.min(piece.end - piece.start)),
        };
        Ok(Instant { repetition, piece: index, at })
    }
}

fn finite(value: f64, piece: &Piece, repetition: usize) -> Result<f64> {
    if !value.is_finite() {
        fail!("{}, repetition {repetition}: its contribution to the shift is {value}", piece.label);
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn piece(start: f64, end: f64, k: f64, stress: Stress) -> Piece {
        Piece { start, end, k, stress, mode: 0, ramp: false, phase: 0.0, label: format!("piece from {start} s") }
    }

    /// A short pattern: 60 s of AC at 1 ms and duty 0.3, 20 s of DC at a lower K, 40 s relaxed.
    fn short() -> Schedule {
        let pattern = vec![
            piece(0.0, 60.0, 1.0e-3, Stress::Ac { period: 1e-3, duty: 0.3 }),
            piece(60.0, 80.0, 0.4e-3, Stress::Dc),
            piece(80.0, 120.0, 0.0, Stress::Relaxed),
        ];
        Schedule { first: pattern.clone(), tail: pattern[..1].iter().cloned().map(|mut cut| { cut.end = 30.0005; cut }).collect(), pattern, period: 120.0, repetitions: 400 }
    }

    #[test]
    fn periodic_sum_equals_the_piece_by_piece_sum() {
        let schedule = short();
        let mut worst: f64 = 0.0;
        for (repetition, piece, at) in [(399, 0, At::Cycles(0.0)), (399, 0, At::Cycles(17.0)), (399, 1, At::Seconds(20.0)), (399, 2, At::Seconds(3.0)), (400, 0, At::Cycles(30000.0)), (12, 2, At::Seconds(40.0)), (11, 1, At::Seconds(0.5))] {
            let instant = Instant { repetition, piece, at };
            let direct = schedule.shift(0.2, &instant, false).unwrap();
            let periodic = schedule.shift(0.2, &instant, true).unwrap();
            worst = worst.max((periodic - direct).abs() / direct);
        }
        assert!(worst < 1e-6, "worst relative difference {worst:e}");
    }

    #[test]
    fn one_dc_piece_is_equation_one_and_then_two() {
        let schedule = Schedule { first: vec![piece(0.0, 100.0, 2.0, Stress::Dc), piece(100.0, 400.0, 0.0, Stress::Relaxed)], pattern: vec![], period: 400.0, repetitions: 1, tail: vec![] };
        let during = schedule.shift(0.2, &Instant { repetition: 0, piece: 0, at: At::Seconds(50.0) }, true).unwrap();
        assert!((during - 2.0 * 50f64.powf(0.2)).abs() < 1e-14);
        let after = schedule.shift(0.2, &Instant { repetition: 0, piece: 1, at: At::Seconds(200.0) }, true).unwrap();
        assert!((after - 2.0 * (300f64.powf(0.2) - 200f64.powf(0.2))).abs() < 1e-14);
    }

    #[test]
    fn ac_piece_at_its_end_is_equation_five_and_each_pulse_by_hand() {
        // three cycles of 2 s at duty 0.25, seen at the bottom of the third and halfway into the second pulse
        let schedule = Schedule { first: vec![piece(0.0, 6.0, 1.0, Stress::Ac { period: 2.0, duty: 0.25 })], pattern: vec![], period: 6.0, repetitions: 1, tail: vec![] };
        let bottom = schedule.shift(0.5, &Instant { repetition: 0, piece: 0, at: At::Cycles(3.0) }, true).unwrap();
        let by_hand = (6f64.sqrt() - 5.5f64.sqrt()) + (4f64.sqrt() - 3.5f64.sqrt()) + (2f64.sqrt() - 1.5f64.sqrt());
        assert!((bottom - by_hand).abs() < 1e-14, "{bottom} {by_hand}");
        let inside = schedule.shift(0.5, &Instant { repetition: 0, piece: 0, at: At::Seconds(2.25) }, true).unwrap();
        let by_hand = (2.25f64.sqrt() - 1.75f64.sqrt()) + 0.25f64.sqrt();
        assert!((inside - by_hand).abs() < 1e-14, "{inside} {by_hand}");
    }

    #[test]
    fn cut_last_cycle_is_its_own_pulse() {
        // 2.2 periods of 1 s at duty 0.5: two whole pulses and a cut one of 0.2 s
        let schedule = Schedule { first: vec![piece(0.0, 2.2, 1.0, Stress::Ac { period: 1.0, duty: 0.5 }), piece(2.2, 5.0, 0.0, Stress::Relaxed)], pattern: vec![], period: 5.0, repetitions: 1, tail: vec![] };
        let shift = schedule.shift(0.5, &Instant { repetition: 0, piece: 1, at: At::Seconds(0.8) }, true).unwrap();
        let by_hand = (3f64.sqrt() - 2.5f64.sqrt()) + (2f64.sqrt() - 1.5f64.sqrt()) + (1f64.sqrt() - 0.8f64.sqrt());
        assert!((shift - by_hand).abs() < 1e-14, "{shift} {by_hand}");
    }

    #[test]
    fn duty_outside_its_range_and_bad_periods_fail() {
        assert!(Stress::ac(1e-6, 1.000001).is_err());
        assert!(Stress::ac(1e-6, -1e-9).is_err());
        assert!(Stress::ac(0.0, 0.5).is_err());
        assert!(Stress::ac(f64::INFINITY, 0.5).is_err());
        assert_eq!(Stress::ac(1e-6, 1.0).unwrap(), Stress::Dc);
        assert_eq!(Stress::ac(1e-6, 0.0).unwrap(), Stress::Relaxed);
    }

    #[test]
    fn non_finite_contribution_names_its_piece() {
        let schedule = Schedule { first: vec![piece(0.0, 10.0, f64::INFINITY, Stress::Dc), piece(10.0, 20.0, 0.0, Stress::Relaxed)], pattern: vec![], period: 20.0, repetitions: 1, tail: vec![] };
        let problem = schedule.shift(0.2, &Instant { repetition: 0, piece: 1, at: At::Seconds(1.0) }, true).unwrap_err().0;
        assert!(problem.contains("piece from 0 s"), "{problem}");
    }

    #[test]
    fn instants_fall_on_cycle_bottoms() {
        let schedule = short();
        let instant = schedule.instant_at(399.0 * 120.0 + 0.0123456).unwrap();
        assert_eq!(instant, Instant { repetition: 399, piece: 0, at: At::Cycles(12.0) });
        let instant = schedule.instant_at(400.0 * 120.0 + 30.0005).unwrap();
        assert_eq!((instant.repetition, instant.piece), (400, 0));
        assert!(schedule.instant_at(400.0 * 120.0 + 31.0).is_err());
    }
}
