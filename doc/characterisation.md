# Characterisation

We characterise each cell in batch ngspice with the kit's combined sky130 models, the same models
and start-up options that signoff uses. One ngspice process runs every point of one cell at one
corner, changing the slew and load with `alterparam` and `reset`, so the model load (about 8 s) is
paid once per process. A process has its own run folder under `build/runs/`, which is deleted when
it passes unless `--keep` is given and kept with its deck and log when it fails.

## Testbench

The cell netlist is `build/netlists/CORNER/CELL.sp`, the very file that signoff simulates. It holds
the gate-source wrappers of `templates/devices.sp` and the cell template of `cells/` with each
device's shift written in. Each point is one transient. The switching input rises at 10 ps and
falls once the output has settled, so one run gives both output edges. The input edge is a straight
ramp whose 20% to 80% time, divided by `slew_derate_from_library`, is the table's input slew. The
thresholds are read from the kit's sky130_fd_sc_hd Liberty of the nearest corner.

| figure | measured |
|---|---|
| delay | input threshold to output threshold (50%) |
| transition | 20% to 80% of the output, divided by the slew derate |
| pin capacitance | charge drawn from the input source over its edge, divided by the supply; the median over the grid |
| internal energy | supply charge times supply, less the load's CV^2 on a rising output and less leakage over the window |
| leakage | supply current in every input state, from an operating point |

The window after each edge is ten times a deliberately weak RC estimate (25 kOhm at 1.8 V per unit
of drive, scaled by (1.8/VDD)^3), and the output must end within 1% of its rail or the point fails.
The largest time step is a sixtieth of that estimate. A step tied to the input ramp instead moved the
fall delay at 1.34 ns and 2.4 fF by 0.23 ps in a probe recorded in `runs/first-cells/summary.md`,
which is as much as the shift check allows.

## Grid and refinement

Both axes start log-spaced with seven points: input slew from 5 ps to 1.5 ns and load from 0.5 fF to
150 fF per unit of drive. Fresh and aged corners of one mode share their axes. After each round the
centre of every grid cell is simulated at every corner and compared with bilinear interpolation, as
OpenSTA reads a table.

| check at a centre | refines when over |
|---|---|
| delay and transition, error over max(5%, 2 ps) | 0.8 |
| (aged - fresh) / fresh, percentage points (the difference below 40 ps of fresh delay) | 0.4 |

A missed cell gains a point at the geometric middle of the interval whose second difference
predicts the larger interpolation error, on the delay table or, for a shift, on the aged-minus-fresh
table. Each axis may gain 16 points in 12 rounds. A cell that still misses is left out of the
library of that corner and listed with its error.

Below 40 ps of fresh delay the shift is compared as the aged-minus-fresh difference, in points of
40 ps, both in the centre check and in the shift_unseen bench. The kdd_hvt inverters fall in
negative time at slow inputs and light loads, because the hvt pfet sets a low trip point, and there
the relative shift is the fresh delay's own interpolation error over a small denominator. At 30 ps of
fresh delay a fresh error of 0.55 ps, well inside the 2 ps delay bound, moves the relative shift by
more than a point. This departs from the plan, which holds the relative form at every point, and it
stands in the pending list until the specification settles it. The bench prints the relative form
beside it as `relative_shift_error_pt`, which gates nothing.

## Static modes and held states

In a static mode each input holds one level, and only the devices whose gate condition holds are
stressed. An inverter held low for five years has its pfet at 59.9 mV and its nfet fresh, and the
fresh nfet opposes the rising output more than an aged one would. We therefore simulate one corner
per held input state (`aged_hold_nominal_held0` and `_held1`), and the library of the static corner
takes each table entry as the slowest of them. Ageing every device at once is not a bound: in the
probe recorded in `runs/first-cells/summary.md`, at 1.5 ns and 0.5 fF it gives a rise 8.5% faster
than the input-low state.
