# Transient solver against ngspice

Commit a52bcda (the solver as in 3721e71; a52bcda changes one comment), on 2026-12-20. Commit
c08bb14, which holds the node-change and truncation rules at every step size, gave the same stage errors
and probe figures to the last digit printed, run again. The device tables are those of
`kilodaydrift tables` at 85 C for all five flavours.

| run | command | cores |
|---|---|---|
| stage errors | `kilodaydrift verify solver --family kdd_hvt,kdd_svt,kdd_lvt --corner fresh_nominal`, and the same at `fresh_safe` | 8 |
| probe paths | `kilodaydrift verify solver --family kdd_hvt --corner fresh_nominal --paths tests/cases/paths_probe`, and `--family kdd_hvt,kdd_lvt --corner fresh_safe` | 8 |
| ngspice step | the stage-error run of kdd_hvt with ngspice's largest step halved to 0.5 ps, in a copy of the tree | 8 |
| outer load | the stage-error run of all three families with the gate charge of the stage after next left out of each window, in a copy of the tree | 8 |
| speed | whole-process timings of `kilodaydrift solve` and of ngspice on the netlist that `solve --deck` writes, and on the same netlist without its transient (`--model-load-only`), 7 counted runs of each after one warm-up, taken in turn | 1 each |
| CI | `.ci/run` on a clean clone of main with an empty HOME | 2 (`taskset -c 0,1`) |

## Stage errors

Each path is a committed chain of 8 inv_1 at fanout 1 or 4, fresh, with every pfet at 60 mV and
every nfet at 35 mV, or held with its input low or high (the stressed devices at the same shifts).
Each of the 16 chains of a family and mode gives 8 stages on each of two input edges. The error is
the stage delay's difference from ngspice over max(5% of the ngspice delay, 2 ps), and the bound is
1.0.

| family | mode | state | stages | 0-0.1 | 0.1-0.2 | 0.2 and over | worst |
|---|---|---|---|---|---|---|---|
| kdd_hvt | nominal, 1.80 V | fresh | 32 | 30 | 2 | 0 | 0.115 |
| kdd_hvt | nominal, 1.80 V | aged | 96 | 90 | 6 | 0 | 0.122 |
| kdd_hvt | safe, 1.30 V | fresh | 32 | 25 | 7 | 0 | 0.134 |
| kdd_hvt | safe, 1.30 V | aged | 96 | 76 | 20 | 0 | 0.143 |
| kdd_svt | nominal, 1.80 V | fresh | 32 | 32 | 0 | 0 | 0.088 |
| kdd_svt | nominal, 1.80 V | aged | 96 | 96 | 0 | 0 | 0.093 |
| kdd_svt | safe, 1.30 V | fresh | 32 | 31 | 1 | 0 | 0.103 |
| kdd_svt | safe, 1.30 V | aged | 96 | 95 | 1 | 0 | 0.106 |
| kdd_lvt | nominal, 1.80 V | fresh | 32 | 25 | 7 | 0 | 0.187 |
| kdd_lvt | nominal, 1.80 V | aged | 96 | 82 | 14 | 0 | 0.193 |
| kdd_lvt | safe, 1.30 V | fresh | 32 | 24 | 8 | 0 | 0.141 |
| kdd_lvt | safe, 1.30 V | aged | 96 | 72 | 24 | 0 | 0.144 |

`solver_stage` is 0.193 at 1.80 V and 0.144 at 1.30 V over all three families (signoff prints 0.1216
and 0.1429 for the kdd_hvt chains of `signoff/ci.toml`). The worst stages are the last stage of a
fanout-1 chain, whose output carries only the 2 fF final load: kdd_lvt at 1.80 V rises in 36.18 ps
against 36.57 ps. The solver is fast by 0.09 to 0.22 ps on average in every family and mode, and the
largest difference is 0.48 ps. We have not traced this bias. One candidate is the tables' drain
charge, which parts from ngspice's small-signal capacitances by up to 15% (the
`kdd:part:charge_small_signal` row). The worst output slew, on the same scale, is 0.151.

## Probe paths

The probe paths of `tests/cases/paths_probe/` are not among the committed chains: inv_1 and inv_4 in
turn at fanouts 2, 3, 1, 2 and 3, a 300 ps input, a 40 fF final load and shifts off the table's
nodes up to 140 mV; five inv_4 at fanout 6 into 100 fF with fingers aged unevenly; and a 16-stage
kdd_lvt chain at fanout 2 with a 10 ps input, a 0.5 fF final load and shifts from seed 20261220.

| paths | stages | worst | at |
|---|---|---|---|
| kdd_hvt at 1.80 V | 22 | 0.194 | the mixed path, stage 4 (inv_4 at 110 and 140 mV), 42.56 ps against 42.98 ps |
| kdd_hvt and kdd_lvt at 1.30 V | 54 | 0.226 | the mixed path, stage 4, 131.47 ps against 132.97 ps |

## The window's outer load

With the gate charge of the stage after next left out of every window, the worst stage over the three
families rose from 0.193 to 0.742 at 1.80 V and from 0.144 to 1.358 at 1.30 V, in a copy of the tree
with that one line changed. The window therefore keeps it, with that stage's output taken as the
complement of its input.

## ngspice's step

With ngspice's largest step halved from 1 ps to 0.5 ps, no stage delay of the kdd_hvt chains moved
by more than 0.008 ps at 1.80 V or 0.003 ps at 1.30 V.

## Speed

The path is `kdd_hvt__inv_1_x8_fo4__1v80__held0`, 8 stages with 21 side copies, 10 ns of transient
with both input edges. Times are min, median and max.

| side | whole process (s) | model load (s) | transient alone (s) |
|---|---|---|---|
| ngspice | 4.96, 5.23, 5.38 | 2.67, 2.90, 3.47 (netlist without its transient) | 2.18, from the medians of 5.09 and 2.90 in one pairing |
| solver | 0.253, 0.288, 0.329 | about 0.2, loading and checking two tables | 0.061, 0.074, 0.099 (the time `solve` prints for the path, 8 runs) |

Whole processes, the solver takes 0.048 to 0.063 of ngspice's time (median 0.058, about 17 times
faster). With both loads left out it is about 29 times faster (22 to 36 over the solver's range),
against the goal of 100, which stands in `signoff/pending` as `kdd:part:solver_speed`. The solver
takes 5,111 steps on this path, each of two or three Newton iterations over 6 to 8 device reads.

## CI

`.ci/run` on a clean clone of a52bcda with an empty HOME, on 2 cores, printed `ci: 12 minutes` and
ended in SIGNOFF PASS on `ci.toml` (faults 10 of 10), `ci_held.toml` and `ci_static.toml`. Its
`solver_stage` figures were 0.1222 at `fresh_nominal` and 0.1431 at `fresh_safe`. The solver bench
ran 16 kdd_hvt chains in the spec group, which took 29 s for every bench of `ci.toml`.
