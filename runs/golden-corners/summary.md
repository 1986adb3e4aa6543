# Golden check and the six corners of the inverters

Command `make run` then `make signoff` on commit 2cd6a9b, on 2026-12-20, on eight cores, with the
Rust target folder outside the tree. `make run` characterises every corner of the corner table with
`kilodaydrift run`, and `make signoff` runs `signoff run` on `signoff/kdd_hvt.toml`,
`signoff/kdd_hvt_static_nominal.toml` and `signoff/kdd_hvt_static_safe.toml`. Every BTI parameter
is assumed: bti_assumed.toml, status assumed, sha256
9836edd92eb9082313186bc46e20ac12377654394c74e1cb70b5beb910167dfe.

All three configurations ended in SIGNOFF PASS. `make run` took 423 s and `make signoff` 148 s.

## Shifts

Each device's largest shift in the mode during the last 95-minute pattern (orbit) or in the last
pattern of the hold mission, from `kilodaydrift bti shifts`. inv_4's fingers carry the same shifts.

| corner | pfet (NBTI) | nfet (PBTI) |
|---|---|---|
| aged_orbit_nominal, aged_orbit_safe | 22.637 mV | 13.511 mV |
| aged_hold_nominal_held0 (input low) | 59.925 mV | 0 |
| aged_hold_nominal_held1 (input high) | 0 | 34.978 mV |
| aged_hold_safe_held0 | 59.925 mV | 0.145 mV |
| aged_hold_safe_held1 | 0.141 mV | 34.978 mV |

Both orbit modes take their largest shift where safe mode is entered at the end of a nominal step,
so the two orbit corners carry the same shifts at their own supplies.

## Libraries

Both modes took 5 rounds. The nominal mode simulated 5,144 points and the safe mode 6,064, in four
ngspice processes (1,157 process seconds, 72.3 core seconds per timing group and simulated corner on
a loaded machine). No cell was left out.

| corner | worst centre delay or slew ratio | worst centre shift (points) | least rise shift on the grid | least fall shift on the grid |
|---|---|---|---|---|
| aged_orbit_nominal | 0.503 | 0.140 | +2.31% | +1.14% |
| aged_orbit_safe | 0.440 | 0.148 | +3.52% | +2.05% |
| aged_hold_safe_held0 | 0.450 | 0.352 | +9.55% | -1.10% |
| aged_hold_safe_held1 | 0.422 | 0.324 | -0.50% | +5.38% |
| aged_hold_safe (slowest of) | 0.422 | 0.352 | | |
| aged_hold_safe_min (fastest of) | 0.451 | 0.053 | | |

Figures are for inv_1; inv_4 matches to 0.005. The safe mode's domain narrowed to
max_capacitance 62.67 fF per unit of drive, because the rise transition of `aged_hold_safe_held0`
reaches 3553 ps at 150 fF. The unseen points of both modes were drawn again from seed 20261219 inside
the new domains before this run.

## Sign-off

| configuration | row | corner | figure | bound |
|---|---|---|---|---|
| kdd_hvt | shift_unseen | aged_orbit_nominal | 0.092 point | 0.5 |
| kdd_hvt | shift_unseen | aged_orbit_safe | 0.024 point | 0.5 |
| kdd_hvt | shift_unseen | aged_hold_nominal_held0 | 0.188 point | 0.5 |
| kdd_hvt | shift_unseen | aged_hold_nominal_held1 | 0.254 point | 0.5 |
| kdd_hvt | shift_unseen | aged_hold_safe_held0 | 0.041 point | 0.5 |
| kdd_hvt | shift_unseen | aged_hold_safe_held1 | 0.053 point | 0.5 |
| kdd_hvt | golden | fresh_nominal | 0.0024 | 1.0 |
| kdd_hvt | golden_dvt | fresh_nominal | 0.0047 uV | 1 uV |
| kdd_hvt_static_nominal | static_unseen | aged_hold_nominal, _min | 0.185, 0.217 | 1.0 |
| kdd_hvt_static_nominal | shift_unseen | aged_hold_nominal, _min | 0.254, 0.169 point | 0.5 |
| kdd_hvt_static_safe | static_unseen | aged_hold_safe, _min | 0.059, 0.090 | 1.0 |
| kdd_hvt_static_safe | shift_unseen | aged_hold_safe, _min | 0.053, 0.028 point | 0.5 |

signoff's arcs check passed 208 of 208 items over the eight libraries that have a netlist, logic 16
of 16 and liberty 80 of 80 in `kdd_hvt`.

## Golden cases

The bench's worst figures were a delay ratio of 0.0013 and a shift error of 0.0012 point, over both
edges of six cases, fresh and aged. The reference decks and the tool's path agree to 0.01 ps.

| case | rise fresh, aged (ps) | rise shift | fall fresh, aged (ps) | fall shift |
|---|---|---|---|---|
| sign | 68.735, 69.940 | +1.753% | 45.045, 45.029 | -0.037% |
| recovery | 132.347, 134.787 | +1.844% | 88.921, 89.691 | +0.866% |
| duty | 198.242, 202.430 | +2.113% | 133.143, 140.027 | +5.170% |
| ea | 70.721, 70.882 | +0.228% | 41.815, 41.814 | -0.002% |
| schedule | 208.200, 212.535 | +2.082% | 130.469, 132.291 | +1.396% |
| hold_then_safe | 126.046, 129.531 | +2.764% | 81.315, 81.333 | +0.023% |

## Planted faults

signoff's faults check caught all nine in 121 s. Each case's figure is its own `error_ratio` (the
worse of its delay ratio and its shift error over 0.5 point), read from the fault's bench log.

| fault | row | figure | sign | recovery | duty | ea | schedule | hold_then_safe |
|---|---|---|---|---|---|---|---|---|
| sign_flipped | golden | 19.93 | 6.90 | 7.26 | 19.93 | 0.91 | 8.18 | 10.79 |
| recovery_dropped | golden | 158.68 | 0.00 | 45.43 | 158.68 | 0.00 | 22.79 | 2.32 |
| duty_swapped | golden | 24.49 | 0.00 | 0.00 | 24.49 | 0.00 | 0.00 | 0.00 |
| ea_mev | golden | 190.28 | 86.99 | 91.60 | 190.27 | 24.21 | 109.35 | 176.56 |
| held_rule_swapped | golden | 5.35 | 3.48 | 0.00 | 0.00 | 0.48 | 1.07 | 5.35 |
| held_all_aged | golden | 2.89 | 2.20 | 0.00 | 0.00 | 0.47 | 1.07 | 2.89 |
| history_dropped | golden | 5.40 | 0.00 | 0.00 | 0.00 | 0.00 | 3.79 | 5.40 |
| end_of_mission | golden | 4.60 | 0.00 | 0.00 | 0.00 | 0.00 | 3.53 | 4.60 |
| clock_restarted | golden_dvt | 119.4 uV | 0.00 | 0.00 | 0.00 | 0.00 | 0.05 | 0.00 |

## CI

`.ci/run` on a clean clone of commit 8b0c658 with an empty HOME on two cores (`taskset -c 0,1`)
passed in 17 minutes 56 seconds, with SIGNOFF PASS for `ci` and `ci_static`. The CI sample now has
the two orbit corners, and its characterisation took 365 s. signoff's faults check took 382 s for
the nine faults. One fault build (`make fault-build`, which compiles our crate again) took 31 s on two
cores when run alone. The rest, the build, the tests,
signoff's own checks and our benches, took 329 s. The CI sample's shift_unseen figures were 0.092
(aged_orbit_nominal), 0.116 (aged_orbit_safe), 0.188 and 0.254 point (the held states), and the
eight sample libraries were rebuilt with no entry differing. CI at commit cab90af passed in 485 s, and
the orbit corners and the faults account for the rest. It stays well under the 50 minutes at which the
sample would be cut.
