# Shift domain: the relative shift inside each cell's declared domain

Command `kilodaydrift characterise --family kdd_hvt --corners fresh_nominal,fresh_safe,aged_hold_nominal --config ci`
(as `make test` runs it), then `kilodaydrift unseen --mode nominal` and `--mode safe` with the
default seed 20261219, then `kilodaydrift verify unseen` at each corner, on 2026-12-19 at the
working tree of commit COMMIT. Every BTI parameter is assumed: bti_assumed.toml, status assumed,
sha256 9836edd92eb9082313186bc46e20ac12377654394c74e1cb70b5beb910167dfe.

## Domain

Each limit is shared by every corner of its mode (fresh, both held states and their envelope).

| mode | cell | max_transition | min_capacitance | max_capacitance |
|---|---|---|---|---|
| nominal | inv_1 | 1500 ps | 1.29 fF | 137.86 fF |
| nominal | inv_4 | 1500 ps | 5.17 fF | 551.47 fF |
| safe | inv_1 | 1500 ps | 0.50 fF | 74.40 fF |
| safe | inv_4 | 1500 ps | 2.00 fF | 297.62 fF |

| limit | measured reason |
|---|---|
| max_transition, both modes | the last slew index. The kit's default_max_transition is 1.5 ns at tt_100C_1v80 and 10 ns at ss_100C_1v40, the kit corners nearest the two modes |
| min_capacitance, nominal | the fresh fall at 1.5 ns is -23.4 ps at 0.5 fF (2.0 fF for inv_4), within 2 ps of zero; at 1.29 fF it is 5.0 ps |
| min_capacitance, safe | the first load index; the least fresh delay there is the 17.7 ps fall at 5 ps |
| max_capacitance, nominal | the rise transition of the held-low state reaches 1612 ps at 150 fF and 1.5 ns (600 fF for inv_4), past the 1.5 ns axis; 137.86 fF is the axis point within 1% under the crossing |
| max_capacitance, safe | the fresh rise transition reaches 2980.6 ps at 150 fF and 1.5 ns (600 fF for inv_4) |

The nominal min_capacitance lies below the input capacitance of one inv_1 (2.11 fF at
fresh_nominal), so a net that drives a gate does not break it. Inside the domain the held-low fall
at 1.5 ns and 1.29 fF reads -783% of shift (5.0 ps fresh, about -34 ps aged), and the relative form
still holds there at the centres.

## Characterisation

| mode | rounds | points | ngspice processes | process seconds | slew points | load points |
|---|---|---|---|---|---|---|
| nominal | 10 | 7980 | 60 | 1801 | 23 | 22 (inv_1), 22 (inv_4) |
| safe | 2 | 328 | 4 | 81 | 10 | 8 |

The worst grid-cell centre inside the domain is 0.379 point of shift (held-high and the envelope)
against the 0.4 point margin, and the worst delay or slew ratio is 0.523 (held-low) against 0.8.
No shift miss was left once refinement stopped, so min_capacitance never moved above its 2 ps
reason. The first cells' nominal mode took 6 rounds, 4020 points and 924 process seconds, so the
relative form inside the domain about doubles the cost of that mode.

## Gates at the committed unseen points

16 points per mode, drawn inside the common domain of the mode per unit of drive
(`tests/cases/unseen/kdd_hvt_nominal.csv`, `kdd_hvt_safe.csv`).

| row | corner | figure | bound |
|---|---|---|---|
| delay_unseen | fresh_nominal (with every aged library of the mode) | 0.169 | 1.0 |
| delay_unseen | aged_hold_nominal_held0 | 0.169 | 1.0 |
| delay_unseen | aged_hold_nominal_held1 | 0.167 | 1.0 |
| delay_unseen | fresh_safe | 0.531 | 1.0 |
| shift_unseen | fresh_nominal | 0.191 point | 0.5 |
| shift_unseen | aged_hold_nominal_held0 | 0.191 point | 0.5 |
| shift_unseen | aged_hold_nominal_held1 | 0.099 point | 0.5 |
| held_state | fresh_nominal | 0.159 | 1.0 |

The least ngspice fresh delay among the committed nominal points is 16.2 ps (a fall at 5.3 ps and
1.74 fF), so they do not reach the corner of the domain where the fresh fall is 5 ps.

## Scores and probes

`kilodaydrift verify unseen --corner fresh_nominal --seed N --count 48`, inside the same domain.
These gate nothing.

| seed | points | delay ratio | shift error | held_state ratio |
|---|---|---|---|---|
| 5150 | 48 | 0.284 | 0.361 point | 0.238 |
| 31337 | 48 | 0.311 | 0.424 point | 0.286 |
| 424242 | 48 | 0.278 | 0.234 point | 0.241 |
| 5150, fresh_safe | 48 | 0.624 | | |

The worst shift, 0.424 point, is a held-low rise at 150.8 ps and 6.80 fF per unit of drive
(124.1 ps fresh), well inside the domain. Eight points picked in the slow and light corner of the
nominal domain (1250 to 1499 ps, 1.30 to 1.52 fF, fresh falls of 5.4 to 16.4 ps and held-high
shifts of +201% to +681%) read at most 0.13 point, through the same bench code with the points
given in place of the file.

## Time

CI_TIME
