# First cells: kdd_hvt inverters, fresh and held by the hold mission

Command `.ci/run` (which calls `make test`) on a clean clone with an empty HOME, at commit ca00134,
on 2026-12-19. Every BTI parameter is assumed: bti_assumed.toml, status assumed, sha256
9836edd92eb9082313186bc46e20ac12377654394c74e1cb70b5beb910167dfe.

## Time

| step | 2 cores (`taskset -c 0,1`) | this machine (8 cores) |
|---|---|---|
| whole `.ci/run` | 10.6 min | 5.2 min (at e110f01, which adds this summary and a comment line to the unseen table) |
| characterisation of the CI sample | 542 s | 238 s (`kilodaydrift run` on 6 cores) |
| `signoff run signoff/ci.toml` | 38.6 s, 70 CPU s | 12.8 s, 75 CPU s |
| signoff per cell and corner (2 cells, 4 corners) | 4.8 s (0.08 min) | 1.6 s |

The characterisation ran 40 ngspice processes for 992 process seconds (nominal mode 36 processes,
924 s, 4020 points in 6 rounds; safe mode 4 processes, 68 s, 284 points in 2 rounds). A deck that
only loads the models and takes an operating point took 8.78, 9.26 and 8.87 s on one core, so
about 355 s, 36% of the characterisation, is spent loading models. Most of it comes from the six
refinement rounds of the nominal mode, each of which starts a process per cell and corner.

## Shifts

`kilodaydrift bti shifts` gives 59.925 mV on every pfet and 34.978 mV on every nfet after 5 years of
DC stress at 1.80 V and 85 C, against 59.93 mV and 35.0 mV by hand from the DC form. Held low, only
the pfets carry their shift (corner `aged_hold_nominal_held0`); held high, only the nfets (`_held1`).

## Tables

| mode | cell | slew points | load points | rounds |
|---|---|---|---|---|
| nominal | inv_1, inv_4 | 18 (5 ps to 1.5 ns) | 15 (0.5 fF to 150 fF per unit of drive) | 6 |
| safe | inv_1, inv_4 | 10 | 7 | 2 |

Over every grid entry the envelope library `aged_hold_nominal` is slower than `fresh_nominal` by at
least 6.18% in rise and 3.56% in fall, for both cells. The held-low state alone falls up to 21.7 ps
sooner than fresh at slow inputs and light loads, which the pending list carries as the missing
minimum library.

## Gates

| row | corner | figure | bound |
|---|---|---|---|
| delay_unseen | fresh_nominal (with every aged library of its mode) | 0.302 | 1.0 |
| delay_unseen | aged_hold_nominal_held0 | 0.302 | 1.0 |
| delay_unseen | aged_hold_nominal_held1 | 0.274 | 1.0 |
| delay_unseen | fresh_safe | 0.640 | 1.0 |
| shift_unseen | fresh_nominal | 0.189 points | 0.5 |
| held_state | fresh_nominal | 0.229 | 1.0 |
| arcs (signoff) | all four corners | 104 of 104 items | 5% or 2 ps |

The plan's relative shift, printed beside shift_unseen as `relative_shift_error_pt`, is 1.14 points
at the unseen point 784.5 ps and 1.07 fF, where the fresh fall takes 30.1 ps and the library reads it
0.55 ps short. The shift gate compares differences below 40 ps of fresh delay, which the pending
list carries as an easing of the plan.

## Probes

These short ngspice runs were made while building this issue, on the kdd_hvt inverter at 1.80 V
and 85 C with the kit's tt models.

| probe | result |
|---|---|
| held state, 1.5 ns and 0.5 fF | rise 259.5 ps held low (pfet 60 mV, nfet fresh), 239.2 ps with both devices aged |
| largest time step, fall at 1.34 ns and 2.36 fF, held high | 77.017 ps with a 22 ps step, 77.224 ps at 5 ps, 77.246 ps at 1 ps, 77.243 ps at 0.2 ps |
| relative shift held at grid-cell centres down to 15 ps of fresh delay | not converged after 7 rounds with 23 slew points; worst 1.04 points, and the held-state libraries were left out |
| model load alone | 8.78, 9.26 and 8.87 s |
