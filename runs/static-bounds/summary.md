# Static bounds: slowest-of and fastest-of libraries under signoff

Command `.ci/run` on a clean clone of commit f02bb8b with an empty HOME, on 2026-12-20, once on six
cores (`taskset -c 2-7`) and once on two (`taskset -c 0,1`). It characterises the CI sample with
`kilodaydrift characterise --family kdd_hvt --corners fresh_nominal,fresh_safe,aged_hold_nominal,aged_hold_nominal_min --config ci`
and runs `signoff run` on `signoff/ci.toml` and `signoff/ci_static.toml`. Every BTI parameter is
assumed: bti_assumed.toml, status assumed, sha256
9836edd92eb9082313186bc46e20ac12377654394c74e1cb70b5beb910167dfe.

## Libraries

The fastest-of library `aged_hold_nominal_min` joins the nominal mode. It takes each figure of each
table entry as the least over the two held states and fresh, as `aged_hold_nominal` takes the
greatest over the held states. It entered the centre check as an ordinary corner of the mode, and
the mode still took 5 rounds and 3858 points, as in the shift-domain run, so it added no axis point.
Every table of the five earlier libraries is unchanged, and only their first comment line, which
names the command, differs from the committed samples.

| corner | worst centre delay or slew ratio | worst centre shift (points) |
|---|---|---|
| aged_hold_nominal | 0.418 | 0.365 |
| aged_hold_nominal_min | 0.523 | 0.214 |

On the grid the least shift of the fastest-of library against fresh is -10.41% in rise, from the
held-high state, and -392.6% in fall, from the held-low state at a grid point below min_capacitance
where the fresh fall is close to zero.

## Gates at the committed unseen points

16 points per mode (`tests/cases/unseen/kdd_hvt_nominal.csv`). signoff's arcs check judges the four
libraries that have a netlist, so no delay row of our own runs at those corners.

| configuration | row | corner | figure | bound |
|---|---|---|---|---|
| ci | shift_unseen | aged_hold_nominal_held0 | 0.192 point | 0.5 |
| ci | shift_unseen | aged_hold_nominal_held1 | 0.252 point | 0.5 |
| ci_static | static_unseen | aged_hold_nominal | 0.185 | 1.0 |
| ci_static | static_unseen | aged_hold_nominal_min | 0.217 | 1.0 |
| ci_static | shift_unseen | aged_hold_nominal | 0.252 point | 0.5 |
| ci_static | shift_unseen | aged_hold_nominal_min | 0.168 point | 0.5 |

The worst static point is a fall at 1110.0 ps and 16.28 fF per unit of drive, where the library
reads 284.25 ps (slowest) and 246.64 ps (fastest) against ngspice's 286.90 ps and 249.34 ps.

signoff's `liberty` check read both bounds with OpenSTA and Yosys with no complaint and found their
pins and senses in agreement with held state 0's netlist, so the project's own read check
(`tcl/read_library.sh`) and its pending row were removed.

## Scores

`kilodaydrift verify unseen --corner C --seed N --count 48`, run from the working tree of the same
commit. These gate nothing.

| corner | seed | static ratio | shift error |
|---|---|---|---|
| aged_hold_nominal | 5150 | 0.234 | 0.438 point |
| aged_hold_nominal | 31337 | 0.201 | 0.370 point |
| aged_hold_nominal_min | 5150 | 0.274 | 0.162 point |
| aged_hold_nominal_min | 31337 | 0.236 | 0.129 point |

## Time

| step | six cores | two cores |
|---|---|---|
| whole `.ci/run` | 7 min | 12 min |
| characterisation of the CI sample | 274 s | 458 s |

The two runs ran at the same time on separate cores. The 60 minute limit holds on two cores with
48 minutes to spare.
