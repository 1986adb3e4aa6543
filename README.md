# kilodaydrift

kilodaydrift predicts how BTI ageing slows timed paths over a spacecraft mission whose supply
switches between a nominal mode and a low-power safe mode. It turns a mission profile and a file of
BTI parameters into a threshold shift for every transistor, writes fresh and aged NLDM Liberty for a
small cell set built from sky130_fd_pr devices, and checks those libraries against ngspice.

The sky130 kit ships no ageing data. Every BTI parameter in `params/bti_assumed.toml` is assumed,
and the loader refuses a file that does not say so. Its status and SHA-256 are copied into every
report and into the `comment` attribute of every Liberty library.

## Commands

| command | does |
|---|---|
| `make run` | the main job on the shipped defaults: netlists and Liberty of every corner, with the reports in `build/reports/`, and the device tables of every flavour |
| `make tables` | the device tables alone (`kilodaydrift tables`), one binary file per flavour and mode temperature under `build/tables/` |
| `make signoff` | `signoff run` on the family configurations `signoff/kdd_hvt.toml`, `signoff/kdd_hvt_held.toml`, `signoff/kdd_hvt_static_nominal.toml` and `signoff/kdd_hvt_static_safe.toml`, after `make run` |
| `make test` | the unit and ngspice tests, the CI sample characterisation, the device tables of the CI pair (nfet_01v8 and pfet_01v8_hvt), and `signoff run` on `signoff/ci.toml` (with the planted faults), `signoff/ci_held.toml` and `signoff/ci_static.toml` |

The signoff benches run `build/bin/kilodaydrift`, which `make build` copies from the cargo target
folder. Each planted fault's copy of the project builds its own binary with `make fault-build`,
because a build into a shared target folder replaces the binary of every tree that uses it.

The program's own commands follow `kilodaydrift --help`, and `kilodaydrift COMMAND --help` lists the
flags of each. A flag belongs to its subcommand alone, and an unknown, misplaced or repeated flag is
an error that names it. Every number from a flag or a file must lie inside the ranges in the "Limits"
section of the BTI engine note.

| command | does |
|---|---|
| `kilodaydrift run [--family F] [--keep]` | netlists and libraries of every built corner, with reports |
| `kilodaydrift characterise [--family F] [--corners A,B] [--sample release\|ci] [--keep]` | netlists, Liberty and Verilog views of chosen corners; a cell left out gets a pending row keyed by the configuration that judges its corner, the family's (`release`, the default) or the CI sample's |
| `kilodaydrift bti shifts`, `bti cycles`, `bti trace FILE`, `bti missions`, `bti bench` | the BTI engine on its own, described in the BTI engine note |
| `kilodaydrift unseen --mode M [--family F] [--seed N] [--count K]` | draws the unseen points inside the built domain of a mode |
| `kilodaydrift verify unseen [--family F] [--corner C] [--seed N --count K]` | an aged corner's library, held libraries included, against ngspice at the committed unseen points, drawn and found; with `--seed`, at a fresh draw alone, as a score |
| `kilodaydrift verify golden`, `verify tables [--flavours A,B] [--corner C]` | the golden cases and the device tables against ngspice, as the signoff benches call them |
| `kilodaydrift netlists --corners A,B [--family F]` | writes the cell netlists of those corners alone |
| `kilodaydrift golden write` | writes the golden reference decks |
| `kilodaydrift tables [--flavours A,B]`, `tables points` | device tables, and the fixed playback points of both modes |
| `kilodaydrift solve PATH [--deck FILE [--model-load-only]]` | the transient solver on one path file: every stage's delay and slew and the path delay; `--deck` also writes the ngspice netlist of the same path |
| `kilodaydrift verify solver [--family F,G] [--corner C] [--paths DIR]` | the solver's stage delays against ngspice on the committed chains at the corner's supply, as the signoff bench calls it; with `--paths`, on other path files, as a score |
| `kilodaydrift paths write` | writes the committed inverter chains under `tests/cases/paths/` |
| `kilodaydrift pending check` | the keys of `signoff/pending`: each of a class that may stand there, and each left-out row naming a configuration that holds its corner and cell |

Workers default to the number of cores, and `KILODAYDRIFT_JOBS` sets them.

`.ci/run` installs what the project uses, calls `make test`, and runs `kilodaydrift pending check`,
which fails on a pending row of a class that may not stand there. It needs Rust, ngspice on `PATH`,
the sky130A kit under `$PDK_ROOT`, and `signoff`.

## Sign-off

`signoff` is a tool this project needs: it is the project's sign-off, and it simulates our netlists
again to judge the libraries. Only a run whose last line is `SIGNOFF PASS` is signed off.
`signoff/pending` lists every figure not yet met and every part of the design not yet built, and no
release is cut while it holds a row.

## What is built

| part | state |
|---|---|
| BTI engine | the paper's superposition model over stepped missions with ramps and over CSV supply traces, with DC, AC and arbitrary-duty stress; each device's duty from its gate condition, and the held state in a clock-gated mode; `kilodaydrift bti cycles`, `bti trace`, `bti missions` and `bti bench` |
| cells | kdd_hvt inv_1 and inv_4; kdd_svt and kdd_lvt inv_1 as templates for the solver's chains, with no libraries yet |
| corners | every corner of the corner table below; CI characterises all but the hold mission's safe mode |
| domain | each cell declares `max_transition`, `min_capacitance` and `max_capacitance` per mode, chosen from the measured grid so that every fresh delay stays clear of zero and every output transition at `max_capacitance` stays on the slew axis |
| characterisation | one ngspice process per cell and mode in pipe mode, entering corners and points with `alter`; a step rule that the time-step probe holds to 0.1 ps |
| checks | the characteriser's check of every grid cell at its centre and on the lines where the output crosses as the input ramp ends, with axis refinement; signoff's checks on every library that has a netlist (`signoff/ci.toml`, and `signoff/ci_held.toml` for the held variants); at fixed unseen points inside the domain of each mode, drawn and found (`tests/cases/unseen/`), the `shift_unseen` row on each aged library and the `static_unseen` row on the slowest-of and fastest-of libraries (`signoff/ci_static.toml`); the `golden` row, which holds the engine, the gate-source wrapper and the characterisation testbench to reference decks of kit devices with literal gate sources (`tests/cases/golden/`, `doc/golden.md`) |
| device tables | Id, Qg, Qd, Qs and Qb of all five flavours over Vgs, Vds, Vbs and the shift, swept in batch ngspice through the gate-source wrapper, with monotone cubic lookup and its gradient (`doc/tables.md`); the `table_charge` row holds the tables' charge derivatives to the instance's own charges, and the `table_playback`, `table_lookup` and `table_lookup_relative` rows hold an XSPICE `table3D` source built from them, and our own lookup, to the transistor at 200 fixed points per mode; their distance from ngspice's small-signal capacitances stands in `signoff/pending` |
| transient solver | inverter chains stepped stage by stage on the device tables, each stage in a window with the next stage as load, trapezoidal on the node charges with Newton on a dense LU (`doc/solver.md`); the `solver_stage` row holds every stage delay to ngspice on the same path netlist, for the kdd_hvt chains in `signoff/ci.toml` and all three families in `signoff/kdd_hvt.toml` |
| planted faults | `sign_flipped`, `recovery_dropped`, `duty_swapped`, `ea_mev`, `held_rule_swapped`, `held_all_aged`, `history_dropped` and `end_of_mission`, each a patch in `tests/faults/` that the `golden` row must catch on a delay, and `clock_restarted`, which the `golden_dvt` row catches on a shift |

| corner | state | mode | library |
|---|---|---|---|
| `fresh_nominal`, `fresh_safe` | fresh | 1.80 V or 1.30 V, 85 C | `kdd_hvt__fresh_nominal.lib` |
| `aged_orbit_nominal`, `aged_orbit_safe` | aged by the orbit mission | as the mode | `kdd_hvt__aged_orbit_nominal.lib` |
| `aged_hold_nominal_held`, `aged_hold_safe_held` | aged by the hold mission, one variant cell per held input vector of every cell | as the mode | `kdd_hvt__aged_hold_nominal_held.lib` |
| `aged_hold_nominal`, `aged_hold_safe` | the slowest of the held variants | as the mode | `kdd_hvt__aged_hold_nominal.lib` |
| `aged_hold_nominal_min`, `aged_hold_safe_min` | the fastest of the held variants and fresh, for hold checks | as the mode | `kdd_hvt__aged_hold_nominal_min.lib` |

Libraries are written to `build/liberty/`, each cell's netlist at a corner to
`build/netlists/CORNER/CELL.sp` and its Verilog view to `build/verilog/CELL.v`. The committed samples
in `liberty/samples/` are the CI sample's libraries, written by the tool. The CI sample's safe-mode
libraries are on other axes and declare another domain than the release run's, so a shift or a
domain is read only between libraries of one run, and the hold mission's safe-mode libraries go with
the release run's own `kdd_hvt__fresh_safe.lib`.

A static mode holds each input at one level, so the hold mission's modes are characterised once per
held input vector of each cell. Each vector is a cell of its own in the held library, named by its
held levels in the cell's input order (`kdd_hvt__inv_1__held0` is inv_1 held at A = 0, and a nand2
held at A = 1 and B = 0 would be `kdd_hvt__nand2_1__held10`), with a comment giving the levels and its
own netlist and Verilog view. An old corner name such as `aged_hold_nominal_held0` is an error that
names the held library. The held library holds every cell kind of the family. The safe mode starts
from the shifts that the nominal mode left on the variant of the same name. The slowest-of and
fastest-of libraries bound a cell whose held vector is unknown, and timed paths never read them. The engine is described in `doc/bti_engine.md`, the characterisation in
`doc/characterisation.md`, the golden check in `doc/golden.md`, the device tables in `doc/tables.md` and the transient solver in `doc/solver.md`. `doc/design_review.rst` keeps the review findings with the test or run
that covers each.
