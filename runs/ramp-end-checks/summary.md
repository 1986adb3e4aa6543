# Ramp-end checks: the relative shift inside every grid cell

The characteriser now checks each grid cell at its centre and on the lines where a delay table's
output crosses its threshold just as the input ramp ends. Every BTI parameter is assumed:
bti_assumed.toml, status assumed, sha256
9836edd92eb9082313186bc46e20ac12377654394c74e1cb70b5beb910167dfe.

| run | command | code |
|---|---|---|
| CI sample, before | `kilodaydrift characterise --family kdd_hvt --corners fresh_nominal,fresh_safe,aged_orbit_nominal,aged_orbit_safe,aged_hold_nominal_held,aged_hold_nominal,aged_hold_nominal_min --sample ci`, 8 workers | fc1ce3f, whose libraries equal the committed samples of that commit byte for byte |
| CI sample, after | the same command | the commit that adds this summary |
| release, before and after | `make run` then `make signoff` in clean clones, 6 workers | fc1ce3f, and the commit that adds this summary |
| probes | `kilodaydrift verify unseen` at `aged_orbit_safe`, `aged_orbit_nominal` and `aged_hold_nominal_held`, with the mode's unseen-point file replaced by a lattice of points and the judged cells cut to inv_1, in a copy of the project outside the repository | the libraries of the two CI runs |

## Probes

Each probe judges the shift of inv_1 at a lattice of points inside every grid cell of the declared
domain. The safe lattice has 7 x 7 points per cell at eighths of the cell in log slew and log load,
the arithmetic centre, and 28 points at 1% inside the four edges. The nominal lattice has the same
at quarters (3 x 3, the centre and 12 points by the edges). The figure is the worst shift error in
points, against the 0.5 point bound of `shift_unseen`.

| library | points | worst | where |
|---|---|---|---|
| before, `aged_orbit_safe` | 4212 | 0.520 | cell_rise at 780.3 ps and 13.93 fF, in the cell from 579.7 to 932.5 ps and 8.66 to 22.41 fF, whose centre read 0.388 |
| before, `aged_orbit_nominal` | 3960 | 0.177 | cell_rise at 199.0 ps and 9.75 fF |
| before, `aged_hold_nominal_held` | 3960 per variant | 0.437 | held0 cell_rise at 252.3 ps and 12.37 fF |
| after, `aged_orbit_safe` | 5616 | 0.410 | cell_rise at 109.8 ps and 0.56 fF |
| after, `aged_hold_nominal_held` | 5148 per variant | 0.372 | held0 cell_rise at 1372.1 ps and 73.53 fF |

In the safe probe before the change, 26 points passed 0.4 point and one passed 0.5. Every one of
the 40 worst had a fresh or aged delay within 0.033 of 5/6 of the slew, the delay at which the
output crosses 50% just as a 20% to 80% ramp ends (the worst: fresh 645.4 ps and aged 668.5 ps at
780.3 ps, 0.827 and 0.857 of the slew). Away from those lines the errors were small: no point
further than 0.05 of the slew from either line read more than 0.305 point, and none further than
0.1 more than 0.207. The nominal held probe showed the same: its 15 worst points lay at 0.79 to
0.85 of the slew in fresh delay. The errors lie along a ridge that runs diagonally through the cells, so
the worst of a cell can sit far from its centre.

A second check point at the geometric middle of each cell was tried first. On the points further
than 0.05 of the slew from both lines, it moved the largest ratio of a cell's worst to its
checked error from 2.93 to 2.51, and it made the nominal mode of the CI sample simulate 13952
points instead of 10536 for the same axes, so it was dropped.

## Committed point

`tests/cases/unseen/kdd_hvt_safe_found.csv` holds 791.4 ps and 14.16 fF per unit of drive, where
the library of fc1ce3f reads the inv_1 rise shift as +4.087% against ngspice's +3.566%. The bench
gave `shift_error_pt` 0.5207 at `aged_orbit_safe` before the change and 0.2428 after it, where the
library reads +3.809%.

## CI sample

| mode | before: axes (inv_1) | points | after: axes (inv_1) | points |
|---|---|---|---|---|
| nominal | 16 slews, 16 loads | 5144 | 19 slews, 17 loads | 10536 |
| safe | 10 slews, 8 loads | 656 | 10 slews, 10 loads | 1280 |

The nominal mode gained 176.7, 284.2 and 457.1 ps, each for a rise shift past 0.4 point at a
ramp-end check point of the slowest-of library (worst 0.492 point at 194.9 ps and 9.72 fF), and the safe
mode 5.38 and 13.93 fF for rise shifts of 0.433 and 0.502 point. The declared domains did not move,
so the unseen points were not drawn again. The worst check-point shift is 0.378 point at
`aged_orbit_safe` and 0.367 at `aged_hold_nominal_held`, against the 0.4 point margin.

## Release run

| mode | before: axes (inv_1) | points | process seconds | after: axes (inv_1) | points | process seconds |
|---|---|---|---|---|---|---|
| nominal | 16 slews, 16 loads | 5144 | 732 | 19 slews, 17 loads | 10536 | 1300 |
| safe | 18 slews, 17 loads | 6064 | 686 | 19 slews, 18 loads | 10168 | 1130 |

The nominal mode is the CI sample's, point for point. The safe mode gained 68.3 ps and 93.25 fF, and
its domain (0.50 to 62.67 fF for inv_1) did not move. The worst check-point shift is 0.379 point
(`aged_hold_safe_held`, held0). Each configuration ended in SIGNOFF PASS before and after.

| configuration | row | before | after |
|---|---|---|---|
| `kdd_hvt.toml` | shift_unseen | 0.0919 | 0.1021 |
| `kdd_hvt_held.toml` | shift_unseen | 0.254 | 0.254 |
| `kdd_hvt_static_nominal.toml` | static_unseen, shift_unseen | 0.2174, 0.254 | 0.2174, 0.254 |
| `kdd_hvt_static_safe.toml` | static_unseen, shift_unseen | 0.0900, 0.0529 | 0.0709, 0.1559 |

Both rises come from the found point, which the bench judges only after the change: it reads 0.102
point at `aged_orbit_safe` and 0.156 at `aged_hold_safe_held` (held0) and `aged_hold_safe`. At the
drawn points the safe figures did not change: 0.023 point at `aged_orbit_safe` and 0.053 at the
hold corners. The rows of `kdd_hvt.toml` other
than shift_unseen gave the same figures before and after, because neither their inputs nor their
code changed.

The least margin of any delay in the release run's tables over the ramp-start line (a delay of
-5/6 of the slew) is 15.6 ps, so no table reaches that line.

## CI time

`.ci/run` on clean clones with an empty HOME, each on two cores of its own (`taskset`). The before
and after runs ran at the same time, on cores 0 and 1 and on cores 2 and 3, so they shared the
machine alike.

| step | before (fc1ce3f) | after (e791485) |
|---|---|---|
| whole `.ci/run` | 31 min | 38 min |
| CI sample characterisation | 433 s | 922 s |
| `tests/characterise.rs` | 190 s | 266 s |
| signoff's faults check on `ci.toml` | 758 s | 628 s |

An earlier run of 8caf0f9 (the same characteriser), with the rest of the machine nearly idle,
printed `ci: 35 minutes` and took 776 s to characterise. This machine is slower than the one that
measured 11 to 12 minutes at fc1ce3f: a sky130 model load in ngspice takes 9 to 10 s here against
2.9 s in the solver run, and one timing group at one simulated corner took 50.9 core seconds in the
CI sample before the change against 27.3 in the held-library run. The after run took 1.23 times as
long as the before run; on the machine of the 11 to 12 minutes that would be about 14 minutes.

The fault copies were tried with incremental release compilation (a profile inheriting release with
`incremental = true`, the shared target folder copied into the fault's tree as `make fault-build`
does). A copy at another path with no patch at all rebuilt the crate in 63.6 s on two cores, against
57.5 s for the present clean rebuild, and a patched copy in 60 s. The copied tree's own path
invalidates the incremental state (the same tree rebuilt in 2.6 s after touching every source), so
that route saves nothing as it stands.

