# Characterisation

We characterise each cell in ngspice with the kit's combined sky130 models and the start-up options
that signoff uses. One ngspice process per cell and mode runs in pipe mode (`ngspice -p`) and stays
up through every corner and every refinement round of that mode. It loads the cell's fresh netlist
once. A corner is entered by setting each device's gate source to its shift with `alter`, and a
point by altering the input sources and the load capacitor, so no point needs a `reset`. A `reset`
rebuilds the circuit and took 11.8 ms on inv_1 (200 in a row, `runs/characterise-speed/summary.md`),
and the model load takes about 3.5 s. Every process of a run works on its own thread, and the cells of
both modes share the workers.

Each batch of commands ends in an echoed marker, and the lines before it are that batch's output.
A process that exits, or that prints nothing for 3000 polls of 100 ms, ends its cell and mode with
an error naming the cell, the mode, the corner and the last command. Each process has its own run
folder under `build/runs/MODE/CELL/` with the deck, the session log and `points.csv`, to which every
finished point is written as soon as it is read. The folder is deleted when the cell passes unless
`--keep` is given, and kept when it fails. Nothing takes a default for a point that failed.

## Testbench

The cell netlist that each process loads is `build/netlists/FRESH_CORNER/CELL.sp`, written beside
the netlist of every aged corner that signoff simulates. Each holds the gate-source wrappers of
`templates/devices.sp` and the cell template of `cells/`, and they differ only in the shifts. The
shift that a corner alters into a gate source is written exactly as the aged netlist writes it, and
a test holds the altered cell to the aged netlist loaded as it stands within 0.001 ps. Each point is
two transients, one for each input edge, and each starts from the operating point before its edge.
The switching input ramps at 10 ps. The input edge is a straight ramp whose 20% to 80% time, divided
by `slew_derate_from_library`, is the table's input slew. The thresholds are read from the kit's
sky130_fd_sc_hd Liberty of the nearest corner.

| figure | measured |
|---|---|
| delay | input threshold to output threshold (50%) |
| transition | 20% to 80% of the output, divided by the slew derate |
| pin capacitance | charge drawn from the input source over its edge, divided by the supply; the median over the grid |
| internal energy | supply charge times supply, less the charge put into the load up to its final voltage on a rising output, and less leakage over the transient |
| leakage | supply current in every input state, from an operating point |

A transient stops as soon as its output is within 0.1% of the supply of its rail (ngspice's `stop
when`, armed once the input ramp is over). Its bound is ten times a deliberately weak RC estimate
(25 kOhm at 1.8 V per unit of drive, scaled by (1.8/VDD)^3), 3.3 times the slowest pull-up measured,
and an output further than 1% from its rail at the bound fails the point. Most of a fixed window was
settled tail, so stopping at 0.1% cut the process time of the CI sample from 322 s to 211 s. Against
the samples made with a fixed window of four such time constants it moved no delay or transition by
more than 0.05 ps and no rise energy by more than 0.6%. The fall energy is a residue of about -0.4
fJ and moved by up to 0.06 fJ (16%), because the leakage subtracted over the shorter transient
changed.

The largest time step h is set by h^2 = tau x 0.01 ps, with tau that RC estimate, and is never more
than tau / 60. The error of a crossing time grows as h^2 / tau, so a step that grows as the square
root of tau holds every delay to the same absolute resolution. Every deck runs with `reltol=1e-5`,
and the signoff configurations give signoff's runs the same option. The time-step probe
(`tests/timestep.rs`) simulates the heaviest load (150 fF per unit of drive) and the lightest, each
with the fastest input and the slowest that the domain keeps, at both modes and every held variant of
the nominal mode, with the step and with half of it. Halving the step moves no delay or transition
by more than 0.048 ps there (0.026 ps at the heavy load), against the 0.1 ps that the declared
domain assumes. The earlier rule, a step of tau / 60 with the default reltol of 1e-3, moved a
1.19 ns fall transition by 7.7 ps and a 2.13 ns delay by 0.4 ps. It also left a 1.8% error in the
safe fall at 224 ps and 150 fF and up to 55% in internal energy at heavy loads, where the energy is a
small residue of the supply charge, so the committed samples moved when the rule changed
(`runs/characterise-speed/summary.md`).
A step tied to the input ramp moved the fall delay at 1.34 ns and 2.4 fF by 0.23 ps in a probe
recorded in `runs/first-cells/summary.md`.

## Grid and refinement

Both axes start log-spaced with seven points: input slew from 5 ps to 1.5 ns and load from 0.5 fF to
150 fF per unit of drive. Fresh and aged corners of one mode in one run share their axes. After each
round every grid cell is simulated at its check points at every corner and compared with bilinear
interpolation, as OpenSTA reads a table. The check points of a cell are its centre and, for each
delay table of each simulated corner whose ramp-end line crosses the cell, the point of that line
nearest the centre.

A ramp-end line is where the output crosses its threshold just as the input ramp ends, a delay of
5/6 of the input slew with the kit's 50% input threshold and 20% to 80% slew thresholds (the line
where it crosses as the ramp starts is checked too, and no table of the present cells reaches it).
The input stops moving there, so the delay bends along a line that runs diagonally across the
log-spaced grid, and a bilinear reading cuts across the bend. Fresh and aged tables bend on lines a
few percent apart, which the relative shift shows. With the centre as the only check point, each of
the 40 largest shift errors in a probe of the CI sample's safe mode had a fresh or aged delay within
0.033 of 5/6 of the slew, and the worst, 0.520 point, lay in a cell whose centre read 0.388
(`runs/ramp-end-checks/summary.md`). Each line is found where the table's own bilinear reading, less
the ramp-end delay at each slew, crosses zero, so it follows the table as the axes grow.

| check | where | refines when over |
|---|---|---|
| delay and transition, error over max(5%, 2 ps) | every check point | 0.8 |
| (aged - fresh) / fresh against ngspice's, percentage points | check points of grid cells inside the declared domain | 0.4 |

A missed cell gains a point at the geometric middle of the interval whose second difference
predicts the larger interpolation error, on the delay table or, for a shift, on the aged-minus-fresh
table. Each axis may gain 16 points in 12 rounds. Points are added only when another round follows
to simulate them, so a table never holds a point that was not simulated. The characterisation
report lists each added point with the round and the misses that asked for it.

A capacitance limit is put on the load axis when it moves, and an earlier limit stays there. We
measured dropping the stale limits: the nominal mode then took 6 rounds and 4029 transients instead
of 5 and 3858, because the refinement asked for points next to the dropped ones.

A cell that still misses after the last round is left out of the library of that corner, and the
rest of the library is written. The characterisation report gives its pending row under signoff's
key (`NAME:liberty:CELL/CORNER/present`) with the worst error, and the row goes into
`signoff/pending` by hand. NAME is the configuration that judges the corner, from one table in
`src/corners.rs`, and never the name of the run:

| corner | CI sample (`--sample ci`) | release run |
|---|---|---|
| `fresh_*`, `aged_orbit_*` | `ci` | `kdd_hvt` |
| `aged_hold_nominal_held` | `ci_held` | `kdd_hvt_held` |
| `aged_hold_nominal`, `aged_hold_nominal_min` | `ci_static` | `kdd_hvt_static_nominal` |
| `aged_hold_safe_held` | not in the sample | `kdd_hvt_held` |
| `aged_hold_safe`, `aged_hold_safe_min` | not in the sample | `kdd_hvt_static_safe` |

`kilodaydrift pending check` requires that configuration to hold the row's corner and cell. A corner
that misses as a whole stays in its configuration without a `lib`, which is signoff's route, under
`NAME:liberty:CORNER/present`, and the check admits that key only for such a corner. A configuration
with nothing left to judge (no corner with a `lib`, or every cell listed at every such corner) fails
the check, because a check with nothing to judge is no pass. A cell whose measured domain is empty (no
load is both clear of zero and within the slew axis) is left out of every corner of the mode in the
same way. A slowest-of or fastest-of library leaves out every cell that a corner it is taken from
left out. The unseen-point bench treats a cell that `signoff/pending` lists as left out as absent,
and fails on any other missing cell.

## Declared domain

The shift of a point is (aged - fresh) / fresh of one arc at one point, with both delays taken from
one source: the fresh and aged libraries give the library's shift, and ngspice's fresh and aged runs
give ngspice's. It has no bound where the fresh delay reaches zero. The kdd_hvt inverters fall in
negative time at slow inputs and light loads, because the hvt pfet sets a low trip point (inv_1 at
1.80 V, 1.5 ns and 0.5 fF: -23.4 ps fresh). Each cell therefore declares its operating domain in
each mode, shared by every corner of the mode, in Liberty's own attributes.

| attribute | chosen from the measured grid | reason |
|---|---|---|
| `max_transition` (inputs) | the last slew index | no slower input was simulated |
| `min_capacitance` (output) | the least load from which every fresh delay, of every arc and edge at every slew up to `max_transition`, is clear of zero at that load and every heavier one | the relative shift is held to 0.5 point |
| `max_capacitance` (output) | the largest load at which every output transition, at every corner of the mode and every slew up to `max_transition`, stays within the last slew index | a stage it drives is read inside its table |

A fresh delay f is clear of zero when it is at least 2 ps, the arm of the delay bound within which a
delay can't be told from zero, and when an error of 0.1 ps on both the fresh and the aged delay a
moves the shift by at most the 0.5 point bound: 100 x 0.1 ps x |a - f| / f^2 <= 0.5, at every aged
corner of the mode. The 0.1 ps is what the time step rule holds a delay to (halving the step moves
no delay by more than that). The second rule comes from a probe. With only the 2 ps rule the nominal
inv_1 domain reached 1.29 fF, and at 1.5 ns and 1.30 fF the fresh fall is 5.4 ps while the held-high
state falls in 42.2 ps (+682%). A second testbench, written apart from the project's code, agreed
with the library within 0.013 ps there and still read that shift 1.73 points apart. The shift
gate passed at the project's own centres and unseen points, but only because both sides used the
same deck.

Both load limits are read linearly between the two axis points that bracket them, rounded to 10 aF
towards the inside of the domain, and added to the axis, and the next round simulates them. An axis
point within 1% inside the edge is taken instead, so the edge gains no crowd of points. On the last
round only axis points count. Where the relative shift still misses at check points inside the domain
once no axis point can be added, `min_capacitance` moves above the missed cells and the report names
the worst of them. No run has needed this yet.

Raising `min_capacitance` keeps the library whole where cutting `max_transition` would not. A cell
loaded to its `max_capacitance` drives edges up to 1.5 ns, so a lower `max_transition` would make
its own receivers break their limit. The tables still run past the domain, and the delay check
covers every grid cell, because signoff's arcs check reads the whole table. The writer refuses a
cell whose tables break its domain, and the reader refuses a library that declares none.

The unseen points of each mode are drawn inside the domain that every cell of the mode shares, per
unit of drive (`kilodaydrift unseen --mode nominal`), with points in the first and last load
intervals and the last slew interval that the domain keeps. They are redrawn whenever a domain
moves, and the bench fails on a point outside any judged library's domain. A point where a probe
found a miss is placed by hand in a file of its own for the mode (`kdd_hvt_safe_found.csv` beside
`kdd_hvt_safe.csv`), which a redraw leaves alone, and the bench judges it with the drawn points.

## Static modes and held variants

In a static mode each input holds one level, and only the devices whose gate condition holds are
stressed. An inverter held low for five years has its pfet at 59.9 mV and its nfet fresh, and the
fresh nfet opposes the rising output more than an aged one would. We therefore characterise each
cell once per held input vector, and write every vector as a cell of its own into one held library
per static mode (`kdd_hvt__aged_hold_nominal_held.lib`). A variant is named by its held levels in
the cell's input order (`kdd_hvt__inv_1__held0` holds A = 0, and a nand2 held at A = 1 and B = 0
would be `kdd_hvt__nand2_1__held10`), so no state number has to be decoded by an agreed bit order.
The Liberty file carries a comment with the levels before each variant, and each variant has its own
netlist (`build/netlists/aged_hold_nominal_held/kdd_hvt__inv_1__held0.sp`, whose subcircuit bears
the variant's name) and Verilog view. signoff judges every variant against its own netlist in
`signoff/ci_held.toml` and `signoff/kdd_hvt_held.toml`. A name whose digits do not fit the cell's
inputs is an error that names the cell and its inputs. Ageing every device at once is not a bound:
in the probe recorded in `runs/first-cells/summary.md`, at 1.5 ns and 0.5 fF it gives a rise 8.5%
faster than the input-low state.

The variants are simulated inside the family cell's own ngspice process, which enters each of them
by its shifts like any other corner, so a variant shares the family cell's axes and declared domain.
The held library came out equal, table value for table value, to the separate per-state libraries
that it replaced (`runs/held-library/summary.md`).

The hold mission's safe mode is not static, but it starts from the shifts that the nominal mode left,
so its held library (`aged_hold_safe_held`) has the same variant names, each starting from the
shifts of the nominal variant of that name. With the input held low the pfet enters safe mode at
59.9 mV and the nfet at 0.15 mV, and with it held high the nfet at 35.0 mV and the pfet at 0.14 mV.

Two more libraries bound a cell whose held vector is unknown. Each takes every figure of every table
entry on its own (delay, transition, pin charge, energy and leakage), so a library may mix states.

| corner | each entry | for |
|---|---|---|
| `aged_hold_nominal`, `aged_hold_safe` | the slowest of the cell's held variants | setup checks |
| `aged_hold_nominal_min`, `aged_hold_safe_min` | the fastest of the cell's held variants and fresh | hold checks, because ageing speeds some arcs (held low, inv_1 falls 21.7 ps sooner than fresh at 1.5 ns and 0.5 fF) |

Timed paths never read either bound. A path held in one input vector has stages in alternating
states (an inverter chain held low ages the pfets of odd stages and the nfets of even stages), and
the slowest-of library would time such a chain slow, because it takes every stage's edge from the
slower of its held states. The path step therefore gives each instance the variant of its own held
vector, by name from the held library.

No bound has a netlist, so signoff can't simulate it. They stand in `signoff/ci_static.toml` (the
CI sample) and `signoff/kdd_hvt_static_nominal.toml` and `kdd_hvt_static_safe.toml` (the family, one
per mode because the bench reads the netlists of its own mode),
whose cells take signoff's bench route: signoff still reads every library with OpenSTA and Yosys
and checks their pins and senses, while our `static_unseen` row stands in for the logic and arcs
checks. The row simulates the held variants, and fresh for the fastest-of library, at the unseen
points of the mode and takes the same bound of the ngspice results, which each library must match
within 5% or 2 ps in delay and transition. The fresh netlists come from the file that signoff hands
the bench, so the bench reads the netlists that signoff names.

## Verilog views

Every library cell, held variants included, has a Verilog view in `build/verilog/CELL.v`. It gives
the cell's function on its output and the supply and body pins as inputs in the netlist's port order.
signoff requires each `specify` delay to come from the Liberty tables, so each input's delay is the
cell_rise and cell_fall entry of its first timing group at the middle slew and load index of the
first library in the run that holds the cell (fresh_nominal for a family cell, the nominal held
library for a variant). The view names that entry. It gives a simulation without SDF a delay of the
cell's size, and timing itself always comes from the Liberty tables or SDF. A `shift_unseen` row in the same
configuration holds each bound's relative shift against fresh to 0.5 point.
