use std::cell::Cell;

/// Terms added one by one before the Euler-Maclaurin tail takes over.
pub const DIRECT_TERMS: usize = 32;

/// Taylor terms for a short interval seen from far away, enough for a ratio of 1/8.
const TAYLOR_TERMS: usize = 24;

thread_local! {
    static TERMS: Cell<u64> = const { Cell::new(0) };
}

/// Power differences evaluated on this thread so far, for the cost per term.
pub fn terms() -> u64 {
    TERMS.with(|terms| terms.get())
}

/// A running sum with Neumaier's compensation.
#[derive(Clone, Copy, Debug, Default)]
pub struct Compensated {
    sum: f64,
    carry: f64,
}

impl Compensated {
    pub fn add(&mut self, value: f64) {
        let total = self.sum + value;
        if self.sum.abs() >= value.abs() {
            self.carry += (self.sum - total) + value;
        } else {
            self.carry += (value - total) + self.sum;
        }
        self.sum = total;
    }

    pub fn value(&self) -> f64 {
        self.sum + self.carry
    }
}

/// x^p - (x - d)^p for x >= d >= 0, as -x^p expm1(p log1p(-d/x)), which keeps its digits
/// where the plain difference loses all of them (x above about 1e12 d).
pub fn power_difference(p: f64, d: f64, x: f64) -> f64 {
    TERMS.with(|terms| terms.set(terms.get() + 1));
    if d == 0.0 {
        return 0.0;
    }
    -x.powf(p) * (p * (-d / x).ln_1p()).exp_m1()
}

/// The factor that the r-th derivative of x^n brings, n (n - 1) ... (n - r + 1); r = -1 gives the
/// antiderivative's 1 / (n + 1).
pub fn falling(n: f64, order: i32) -> f64 {
    match order {
        -1 => 1.0 / (n + 1.0),
        order if order >= 0 => (0..order).map(|index| n - index as f64).product(),
        _ => f64::NAN,
    }
}

/// Sum of x^p - (x - d)^p over x = first, first + 1, ... (count terms), with first >= d, so that
/// every pulse of the train has ended. The terms nearest x = d are added directly and the rest is
/// the Euler-Maclaurin sum with B2, B4 and B6.
pub fn train_sum(p: f64, d: f64, first: f64, count: f64) -> f64 {
    if !(count >= 1.0) || d == 0.0 {
        return 0.0;
    }
    let mut sum = Compensated::default();
    let mut start = first;
    let mut left = count.floor();
    if first < DIRECT_TERMS as f64 {
        let direct = left.min(DIRECT_TERMS as f64) as usize;
        for index in 0..direct {
            sum.add(power_difference(p, d, first + index as f64));
        }
        start = first + direct as f64;
        left -= direct as f64;
    }
    if left >= 1.0 {
        sum.add(euler_maclaurin(p, d, start, left - 1.0));
    }
    sum.value()
}

/// Sum of x^p - (x - d)^p for x = a, a + 1, ..., a + span.
fn euler_maclaurin(p: f64, d: f64, a: f64, span: f64) -> f64 {
    let b = a + span;
    let term = |order: i32, x: f64| falling(p, order) * power_difference(p - order as f64, d, x);
    let mut sum = Compensated::default();
    sum.add(integral(p, d, a, span));
    sum.add(0.5 * (term(0, a) + term(0, b)));
    sum.add((term(1, b) - term(1, a)) / 12.0);
    sum.add(-(term(3, b) - term(3, a)) / 720.0);
    sum.add((term(5, b) - term(5, a)) / 30240.0);
    sum.value()
}

/// Integral of x^p - (x - d)^p from a to a + span. The antiderivative's difference cancels when
/// the span is short beside a, so there it is a Taylor series about a instead.
fn integral(p: f64, d: f64, a: f64, span: f64) -> f64 {
    let q = p + 1.0;
    if span < 0.125 * (a - d) {
        let mut sum = Compensated::default();
        let mut power = 1.0;
        let mut factor = 1.0;
        for order in 1..=TAYLOR_TERMS {
            power *= span;
            factor *= (q - (order - 1) as f64) / order as f64;
            let step = factor * power * power_difference(q - order as f64, d, a);
            sum.add(step);
            if step.abs() < 1e-18 * sum.value().abs() {
                break;
            }
        }
        sum.value() / q
    } else {
        (power_difference(q, d, a + span) - power_difference(q, d, a)) / q
    }
}

// PAPER'S FORMS, IN UNITS OF K

/// DC stress for t seconds, equation (1): t^n.
pub fn dc(n: f64, seconds: f64) -> f64 {
    seconds.powf(n)
}

/// Relaxation at time t after one pulse of t_s0 seconds, equation (2): t^n - (t - t_s0)^n.
pub fn relaxation(n: f64, stress: f64, time: f64) -> f64 {
    power_difference(n, stress, time)
}

/// 50% duty AC stress after m cycles of half-period t_s0, equation (3), as the paper writes it:
/// sum over i = 1..2m of (-1)^i (i t_s0)^n, added term by term.
pub fn ac_stress(n: f64, half_period: f64, cycles: u64) -> f64 {
    let mut sum = Compensated::default();
    for index in 1..=2 * cycles {
        let sign = if index % 2 == 0 { 1.0 } else { -1.0 };
        sum.add(sign * (index as f64 * half_period).powf(n));
    }
    sum.value()
}

/// 50% duty AC recovery at time t after m cycles, equation (4): sum over i = 0..2m-1 of
/// (-1)^i (t - i t_s0)^n, added term by term.
pub fn ac_recovery(n: f64, half_period: f64, cycles: u64, time: f64) -> f64 {
    let mut sum = Compensated::default();
    for index in 0..2 * cycles {
        let sign = if index % 2 == 0 { 1.0 } else { -1.0 };
        sum.add(sign * (time - index as f64 * half_period).powf(n));
    }
    sum.value()
}

/// Arbitrary duty at the end of m cycles of period t_p, equation (5):
/// t_p^n sum over i = 1..m of i^n - (i - duty)^n.
pub fn duty_stress(n: f64, duty: f64, period: f64, cycles: f64) -> f64 {
    period.powf(n) * train_sum(n, duty, 1.0, cycles)
}

/// The cycle count m = duration x clock x activity.
pub fn cycles(seconds: f64, clock_hz: f64, activity: f64) -> f64 {
    seconds * clock_hz * activity
}

#[cfg(test)]
mod tests {
    use super::*;

    fn relative(a: f64, b: f64) -> f64 {
        (a - b).abs() / b.abs().max(f64::MIN_POSITIVE)
    }

    #[test]
    fn power_difference_keeps_its_digits_far_out() {
        // 1e15^0.2 - (1e15 - 0.5)^0.2 = 0.2 * 0.5 * 1e15^-0.8 to first order
        let far = power_difference(0.2, 0.5, 1e15);
        let first_order = 0.1 * 1e15f64.powf(-0.8);
        assert!(relative(far, first_order) < 1e-15 * 1e3, "{far} {first_order}");
        assert_eq!(power_difference(0.2, 0.0, 7.0), 0.0);
        assert!((power_difference(0.2, 0.5, 0.5) - 0.5f64.powf(0.2)).abs() < 1e-15);
        assert!((power_difference(0.5, 3.0, 4.0) - 1.0).abs() < 1e-15, "2 - 1 worked by hand");
    }

    #[test]
    fn half_duty_in_five_equals_three() {
        let (n, half) = (0.2, 2.5e-9);
        for cycles in [1u64, 2, 7, 1_000_000] {
            let three = ac_stress(n, half, cycles);
            let five = duty_stress(n, 0.5, 2.0 * half, cycles as f64);
            assert!(relative(five, three) < 1e-12, "m = {cycles}: (5) {five} against (3) {three}");
        }
    }

    #[test]
    fn recovery_at_the_end_of_the_train_equals_stress() {
        let (n, half) = (0.2, 1e-6);
        for cycles in [1u64, 3, 50] {
            let four = ac_recovery(n, half, cycles, 2.0 * cycles as f64 * half);
            assert!(relative(four, ac_stress(n, half, cycles)) < 1e-12, "m = {cycles}");
        }
    }

    #[test]
    fn full_duty_is_dc_and_no_duty_is_zero() {
        for (n, cycles) in [(0.2, 1.0), (0.2, 1e6), (0.18, 7.884e15), (0.5, 33.0)] {
            let period = 2e-8;
            let five = duty_stress(n, 1.0, period, cycles);
            assert!(relative(five, dc(n, cycles * period)) < 1e-12, "n = {n}, m = {cycles}");
            assert_eq!(duty_stress(n, 0.0, period, cycles), 0.0);
        }
    }

    #[test]
    fn one_pulse_relaxes_as_equation_two() {
        // 300^0.2 - 200^0.2 = 3.129134 - 2.885399
        assert!((relaxation(0.2, 100.0, 300.0) - 0.243735).abs() < 1e-6);
    }

    #[test]
    fn closed_form_equals_a_running_direct_sum() {
        let mut checks = Vec::new();
        for step in 0..50 {
            checks.push((10f64.powf(6.0 * step as f64 / 49.0)).round() as u64);
        }
        for n in [0.1, 0.2, 0.5] {
            for d in [0.05, 0.5, 0.95] {
                let mut running = Compensated::default();
                let mut worst: f64 = 0.0;
                let mut next = 0;
                for m in 1..=1_000_000u64 {
                    running.add(power_difference(n, d, m as f64));
                    let due = m <= 2048 || (next < checks.len() && checks[next] == m);
                    while next < checks.len() && checks[next] <= m {
                        next += 1;
                    }
                    if due {
                        let closed = train_sum(n, d, 1.0, m as f64);
                        worst = worst.max(relative(closed, running.value()));
                    }
                }
                assert!(worst < 1e-9, "n = {n}, d = {d}: worst relative difference {worst:e}");
            }
        }
    }

    #[test]
    fn short_far_train_matches_its_terms() {
        // 500 pulses seen from 1e14 periods away, where the antiderivative's difference cancels
        let mut direct = Compensated::default();
        for index in 0..500 {
            direct.add(power_difference(0.2, 0.5, 1e14 + index as f64));
        }
        let closed = train_sum(0.2, 0.5, 1e14, 500.0);
        assert!(relative(closed, direct.value()) < 1e-12, "{closed} {}", direct.value());
    }

    #[test]
    fn paper_cycle_count() {
        assert_eq!(cycles(5.0 * 365.0 * 86400.0, 1e9, 0.05), 7.884e15);
    }

    #[test]
    fn falling_factors() {
        assert_eq!(falling(0.2, 0), 1.0);
        assert!((falling(0.2, 3) - 0.2 * -0.8 * -1.8).abs() < 1e-15);
        assert!((falling(0.2, -1) - 1.0 / 1.2).abs() < 1e-15);
    }
}
