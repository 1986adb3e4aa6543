# BTI engine: cost of the sums and the shipped missions' shifts

Commands `kilodaydrift bti bench` and `kilodaydrift bti missions`, release build of commit 8762585,
run on 2026-12-20 on this machine (8 cores, Intel Xeon at 2.00 GHz), the bench pinned to one core
with `taskset -c 5` and run three times. Every BTI parameter is assumed: bti_assumed.toml, status
assumed, sha256 9836edd92eb9082313186bc46e20ac12377654394c74e1cb70b5beb910167dfe.

## Cost

The machine's timings moved by up to a factor of 1.6 between the three runs, so each figure is given
as the range of the three. A term is one power difference x^p - (x - d)^p, counted by the engine.

| case | time | terms | cost per term |
|---|---|---|---|
| paper's case, 5 years at 1 GHz and 5% activity (m = 7.884e15), duty 0.5, n = 0.2 | 2.4 to 3.8 us per sum | 42 | 58 to 91 ns |
| orbit, NBTI, duty 0.5, 1e4 evaluation times | 0.80 to 1.07 s | 998 per time | 80 to 108 ns |
| orbit, PBTI, duty 0.5, 1e4 evaluation times | 0.79 to 0.89 s | 998 per time | 79 to 89 ns |

At m = 1e6 and duty 0.5 the running compensated sum of every term took 74 to 91 ms and the closed
form 2.6 to 4.4 us, a ratio of 20,600 to 28,500 within each run. The two agree to 7.1e-16.

The paper reports 0.054 s for its case in Mathematica. The plan put the orbit at about 1 s per 1e4
times from about 50 ns per term. We measured 0.79 to 1.07 s, from 58 to 108 ns per term, because
each term costs a power, a log1p and an expm1.

## Agreement

| check | worst relative difference |
|---|---|
| closed form against a running compensated sum, every m to 2048 and every 997th m to 1e6, n 0.1, 0.2 and 0.5, d 0.05, 0.5 and 0.95 | 1.9e-15 |
| orbit, sum over repetitions against every step added, at the largest shift of each mode, NBTI and PBTI at duty 0.5 | 6.3e-9 |

All three runs gave the same two figures. The tests hold them to 1e-9 and 1e-6.

## Shipped missions, for comparison only

AC is each device stressed for the probability of its gate condition, which is 0.5 in every
shipped mode, and held stressed where the clock is gated. DC is stress through every mode. Each
value is the largest in the mode during the last pattern, and the instant safe mode is entered
counts, so each safe mode shows the nominal shift it starts from.

| mission | mode | NBTI AC (mV) | NBTI DC (mV) | NBTI AC/DC | PBTI AC (mV) | PBTI DC (mV) | PBTI AC/DC | ramp segments |
|---|---|---|---|---|---|---|---|---|
| orbit | nominal | 22.64 | 45.32 | 0.499 | 13.51 | 27.08 | 0.499 | 2 |
| orbit | safe | 22.64 | 45.32 | 0.499 | 13.51 | 27.08 | 0.499 | 2 |
| hold | nominal | 59.92 | 59.92 | 1.000 | 34.98 | 34.98 | 1.000 | 2 |
| hold | safe | 59.92 | 59.92 | 1.000 | 34.98 | 34.98 | 1.000 | 2 |

At 200 MHz with duty 0.5 for 5 years the AC to DC ratio is 0.4998 for NBTI (n = 0.2) and 0.4996
for PBTI (n = 0.18), whatever the supply and temperature, because K cancels. The paper states that
AC stress gives about 40% of the DC shift at 200 MHz and 110 C. The superposition sum tends to the
duty for large m, so with these assumed parameters it gives 50%. That figure is for comparison and
is no pass mark.

## Test time

In `cargo test --release` on this machine the engine's tests take 1.5 s (`tests/engine.rs`),
4.4 s (`tests/engine_brute.rs`), 30 s (`tests/engine_phase.rs`, of which about 20 s is the ramp
case at n = 0.05 that runs to the count limit) and about 1 s (the unit tests of `src/bti/`).
