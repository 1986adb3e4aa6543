# Characterisation speed: one ngspice process per cell and mode

Command `kilodaydrift characterise --family kdd_hvt --corners fresh_nominal,fresh_safe,aged_hold_nominal,aged_hold_nominal_min --config ci`
with `KILODAYDRIFT_JOBS=2`, each run pinned to two cores, on 2026-12-20. The new code is commit
ec40adb and the old code commit 5d8e15d, each built in a worktree of its own. The two were run in
turn, three times each, and the figures are whole-process figures with their medians. Every BTI
parameter is assumed: bti_assumed.toml, status assumed, sha256
9836edd92eb9082313186bc46e20ac12377654394c74e1cb70b5beb910167dfe.

## Time

| figure | old (5d8e15d) | new (ec40adb) | new / old |
|---|---|---|---|
| wall time on 2 cores | 239.5 s | 137.8 s | 0.577 |
| CPU time | 427.1 s | 212.5 s | 0.507 |
| ngspice processes | 34 | 4 | |
| process seconds, from the characterisation report | 427 | 211 | |
| share of process time spent loading the circuit and its models | 27.7% | 7.6% | |
| core seconds per timing group and simulated corner | 53.4 | 26.4 | 0.49 |
| `reset` commands | 4254 | 0 | |

The pair ratios lay from 0.566 to 0.578 in wall time and from 0.493 to 0.515 in CPU time. The CI
sample has 8 timing groups at simulated corners (two inverters, each at fresh_nominal, both held
states and fresh_safe); the bounds are taken from them and cost no simulation.

The new report measures its own load time, from starting ngspice to the end of `source` (14, 17 and
14 s in the three runs). The old code had no such figure, so its share is 34 processes times the
median wall time of five batch runs of the inv_1 circuit with no analysis (3.48 s, from 3.47 to
4.75 s), over the median process seconds. The cost of one `reset` was measured once, before any
use: 200 of them in a row on the same circuit in pipe mode took 11.8 ms each (mean of three pairs
against no reset). The new code issues none, and the old code's 4254 would have cost about 50 s.

`.ci/run` on a clean clone of ec40adb with an empty HOME, pinned to two cores (`taskset -c 2,3`),
took 3 minutes and ended in SIGNOFF PASS for `ci` and `ci_static`, with the characterisation at
121 s. It shared the machine with the benchmark above. Run again alone at 835554b on two cores
(`taskset -c 0,1`), it took 3 minutes, with the characterisation at 125 s and 6.7% of its process
time loading the circuit. The same run at f02bb8b took 12 minutes.

## What changed besides the processes

The time-step probe (`tests/timestep.rs`), written for this change, failed on the old rule. A step
of a sixtieth of the window's RC estimate, with the default reltol of 1e-3, moved the fall
transition of inv_1 at 1.30 V, 1.5 ns and 150 fF by 7.7 ps when the step was halved, and the rise
delay at 5 ps and 150 fF by 0.4 ps in a way that did not shrink with the step. The rule is now
h^2 = tau x 0.01 ps with `reltol=1e-5` (doc/characterisation.md, "Testbench"), and halving the step
moves nothing by more than 0.048 ps:

| mode | input slew | load per unit of drive | worst move on halving the step | where |
|---|---|---|---|---|
| nominal | 5 ps | 0.5 fF | 0.025 ps | held-high fall transition, 7.6 ps |
| nominal | 5 ps | 150 fF | 0.020 ps | held-high fall delay, 555.1 ps |
| nominal | 1.5 ns | 0.5 fF | 0.002 ps | held-low rise transition, 153.2 ps |
| nominal | 1.5 ns | 150 fF | 0.017 ps | held-high fall transition, 866.7 ps |
| safe | 5 ps | 0.5 fF | 0.048 ps | fresh rise delay, 37.6 ps |
| safe | 5 ps | 150 fF | 0.026 ps | fresh rise delay, 2126.6 ps |
| safe | 1.5 ns | 0.5 fF | 0.002 ps | fresh rise transition, 254.7 ps |
| safe | 1.5 ns | 150 fF | 0.018 ps | fresh fall transition, 1176.5 ps |

The finer step alone made the process time 322 s (commit c725eef, two runs against the old code on
two cores: CPU ratio 0.81, wall ratio 0.96). Most of each fixed window was settled output, so each
input edge now has its own transient that stops once the output is within 0.1% of its rail, and
that brought the process time to 211 s.

## Results that moved

The axes and rounds did not change: the nominal mode took 5 rounds and 3858 points, and the safe
mode 2 rounds and 328 points, as before. The committed samples moved past the `[[rebuilt]]`
tolerance (1%, or 0.5 ps) and were rebuilt:

| figure | largest move | why |
|---|---|---|
| fresh_safe cell_fall, inv_1 and inv_4 at 224 ps and 150 fF per unit of drive | 965.2 ps to 982.5 ps (1.8%) | the old step and tolerance; the new value moves by 0.05 ps with a quarter of the step |
| rise_power at heavy loads | up to 55% (fresh_safe inv_1, 360 ps and 150 fF: 2.00 to 3.09 fJ) | the internal energy is the residue of a supply charge about a hundred times larger, and reltol 1e-3 left errors of that order in the charge |
| fall_power | up to 0.06 fJ on about -0.4 fJ (16%) | the leakage subtracted over the shorter transient |
| max_capacitance | inv_1 nominal 137.86 to 137.97 fF, safe 74.40 to 74.47 fF; inv_4 551.47 to 551.90 fF and 297.62 to 297.90 fF | the rise transition at the last slew index, which sets it, moved by about 1 ps |
| inv_4 nominal load points | 9.74 to 9.73 fF and 11.42 to 11.41 fF | placed from the moved limits |

Between the fixed window of c725eef and the stopped transients of ec40adb no delay or transition
moved by more than 0.048 ps (a 2.13 ns rise at 1.30 V). signoff's arcs check agreed with every rebuilt library (worst 0.437 of the 5%
or 2 ps allowance, an inv_4 fresh_safe rise between grid points), and its energy items agreed within
0.2%.

## Refinement, point by point

The characterisation report now lists each axis point that refinement added, with the round and the
grid-cell centres that missed in the interval it split. Of the 45 points added over both modes and
both cells, 9 are capacitance limits put on the axis, 16 answer delay or transition misses of the
fastest-of or slowest-of library, 14 answer shift misses of the slowest-of library, and 6 answer
fresh_safe transition and delay misses. Each round simulates the grid and centres not yet
simulated, at every simulated corner: 85, 143, 188, 119 and 87 points per corner in the five nominal
rounds of inv_1. The centres of grid cells that a later round split are in no final table (141 of
622 per corner for inv_1), but each was the check that asked for the split.

Points that no bound needs were sought. signoff judges tables outside the declared domain too (its
between-point for the fresh_nominal fall of inv_1 lay at 1.68 fF, under min_capacitance), so the
delay check keeps every grid cell. The only points that no check uses are capacitance limits that a
later round moved (inv_1 nominal 2.44 fF, inv_4 nominal 9.73 and 8.23 fF). Dropping them was
measured: the nominal mode then took 6 rounds and 4029 points instead of 5 and 3858, because the
refinement asked for points next to them, so they stay.

## Gates at the committed unseen points

From the `signoff run` of the rebuilt libraries (ec40adb).

| configuration | row | figure | bound |
|---|---|---|---|
| ci | shift_unseen | 0.188 (held0), 0.254 (held1) point | 0.5 |
| ci_static | static_unseen | 0.184 (slowest-of), 0.217 (fastest-of) | 1.0 |
| ci_static | shift_unseen | 0.254 (slowest-of), 0.169 (fastest-of) point | 0.5 |
