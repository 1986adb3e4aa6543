# Shift domain: the relative shift inside each cell's declared domain

Command `kilodaydrift characterise --family kdd_hvt --corners fresh_nominal,fresh_safe,aged_hold_nominal --config ci`
(as `make test` runs it, here with 6 workers), then `kilodaydrift unseen --mode nominal` and
`--mode safe` with the default seed 20261219, then `kilodaydrift verify unseen` at each corner, on
2026-12-19, with the code of commit 6ce00eb. Every BTI parameter is assumed: bti_assumed.toml, status
assumed, sha256 9836edd92eb9082313186bc46e20ac12377654394c74e1cb70b5beb910167dfe.

## Domain

Each limit is shared by every corner of its mode (fresh, both held states and their envelope).

| mode | cell | max_transition | min_capacitance | max_capacitance |
|---|---|---|---|---|
| nominal | inv_1 | 1500 ps | 2.06 fF | 137.86 fF |
| nominal | inv_4 | 1500 ps | 8.14 fF | 551.47 fF |
| safe | inv_1 | 1500 ps | 0.50 fF | 74.40 fF |
| safe | inv_4 | 1500 ps | 2.00 fF | 297.62 fF |

| limit | measured reason |
|---|---|
| max_transition, both modes | the last slew index. The kit's default_max_transition is 1.5 ns at tt_100C_1v80 and 10 ns at ss_100C_1v40, the kit corners nearest the two modes |
| min_capacitance, nominal | at 1.5 ns and 1.29 fF (5.17 fF for inv_4) the fresh fall is 5.0 ps and the held-high fall +740%, so a 0.1 ps error moves the shift far past 0.5 point; the edge is read linearly from there to the next clear axis point and simulated |
| min_capacitance, safe | the first load index; the least fresh delay there is the 17.7 ps fall at 5 ps |
| max_capacitance, nominal | the rise transition of the held-low state reaches 1612 ps at 150 fF and 1.5 ns (600 fF for inv_4), past the 1.5 ns axis; 137.86 fF is the axis point within 1% under the crossing |
| max_capacitance, safe | the fresh rise transition reaches 2980.6 ps at 150 fF and 1.5 ns (600 fF for inv_4) |

The nominal inv_1 min_capacitance (2.06 fF) lies just under the input capacitance of one inv_1
(2.11 fF at fresh_nominal), so a fanout-one inverter with no wire stays inside.

## How min_capacitance was chosen

The first build of this change took a fresh delay as clear of zero at 2 ps, which put the nominal
inv_1 edge at 1.29 fF. The centre check converged there (0.379 point worst, after 10 rounds, 7980
points and 1801 process seconds), and the committed and drawn unseen points passed. A second
testbench, written apart from the project's code with the kit devices and literal gate sources, then
ran seven points. At 1495.5 ps and 1.30 fF its delays agreed with the library within 0.013 ps, yet
it read the held-high shift as +682.25% where the library gives +680.52%, 1.73 points apart, and the
held-low shift 0.70 point apart. There the fresh fall is 5.4 ps, and the shift moves 100 |a - f| / f^2
points per picosecond of common error. A fresh delay now also has to keep that within 0.5 point
for a 0.1 ps error, the resolution that the step rule claims.

## Characterisation

| mode | rounds | points | ngspice processes | process seconds | slew points | load points |
|---|---|---|---|---|---|---|
| nominal | 5 | 3858 | 30 | 1014 | 16 | 16 (inv_1), 17 (inv_4) |
| safe | 2 | 328 | 4 | 83 | 10 | 8 |

The worst grid-cell centre inside the domain is 0.365 point of shift (held-high and the envelope)
against the 0.4 point margin, and the worst delay or slew ratio is 0.523 (held-low) against 0.8.
No shift miss was left once refinement stopped, so min_capacitance never moved above its
clear-of-zero reason. The first cells' nominal mode took 6 rounds, 4020 points and 924 process
seconds.

## Gates at the committed unseen points

16 points per mode, drawn inside the common domain of the mode per unit of drive
(`tests/cases/unseen/kdd_hvt_nominal.csv`, `kdd_hvt_safe.csv`).

| row | corner | figure | bound |
|---|---|---|---|
| delay_unseen | fresh_nominal (with every aged library of the mode) | 0.217 | 1.0 |
| delay_unseen | aged_hold_nominal_held0 | 0.217 | 1.0 |
| delay_unseen | aged_hold_nominal_held1 | 0.201 | 1.0 |
| delay_unseen | fresh_safe | 0.531 | 1.0 |
| shift_unseen | fresh_nominal | 0.252 point | 0.5 |
| shift_unseen | aged_hold_nominal_held0 | 0.192 point | 0.5 |
| shift_unseen | aged_hold_nominal_held1 | 0.252 point | 0.5 |
| held_state | fresh_nominal | 0.185 | 1.0 |

The worst committed shift is a held-high fall at 1074.6 ps and 2.60 fF (57.3 ps fresh, +49.8%).

## Scores and probes

`kilodaydrift verify unseen --corner fresh_nominal --seed N --count 48`, inside the same domain.
These gate nothing.

| seed | points | delay ratio | shift error | held_state ratio |
|---|---|---|---|---|
| 5150 | 48 | 0.274 | 0.438 point | 0.234 |
| 31337 | 48 | 0.236 | 0.370 point | 0.201 |
| 424242 | 48 | 0.355 | 0.278 point | 0.316 |
| 5150, fresh_safe | 48 | 0.624 | | |

The worst shift, 0.438 point, is a held-low rise at 165.8 ps and 8.03 fF per unit of drive
(139.1 ps fresh), well inside the domain and past the 0.4 point centre margin. The fresh delays at
the drawn points reach down to 18.6 ps.

The second testbench (kit devices with literal gate sources, 0.05 ps largest step, halving it
moved no delay more than 0.003 ps) ran eight points near the new edge, at 784.5 to 1495.5 ps and
2.07 to 2.58 fF and at 5.3 ps and 2.10 fF, in both held states and both edges. Its shift differs
from the library's by at most 0.34 point (held-high fall at 1400.7 ps and 2.20 fF, +98.33% against
+98.66%). Simulating the four grid corners around each point the same way puts the library within
0.07 point of their bilinear reading, so that 0.34 point is interpolation of the curved fall, not
the library's values. The library's delays run 0.05 to 0.08 ps under that bench at 5.3 ps slew, the
one offset of the library's own that was seen, and it cancels in the shift (0.07 point or less).

## Time

| step | 2 cores (`taskset -c 0,1`) |
|---|---|
| whole `.ci/run` on a clean clone with an empty HOME, at f6072a9 | 12.5 min |
| characterisation of the CI sample | 594 s |
| `cargo test` | 67 s in `tests/characterise.rs` (the forced miss with its bench, the literal deck, the stuck measure) and 10 s in `tests/wrapper_sign.rs`, builds aside |

The same `.ci/run` with the 2 ps rule alone (commit 5cf9065, nominal inv_1 edge at 1.29 fF) took
22.2 min on 2 cores. The first cells took 10.6 min.
