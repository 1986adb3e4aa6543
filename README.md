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
| `make run` | the main job on the shipped defaults: netlists and Liberty of every built corner, with the reports in `build/reports/` |
| `make test` | the unit and ngspice tests, the CI sample characterisation, and `signoff run` on `signoff/ci.toml` and `signoff/ci_static.toml` |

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
| cells | kdd_hvt inv_1 and inv_4 |
| corners | fresh_nominal, fresh_safe, one aged corner per held input state of the hold mission's nominal mode (`aged_hold_nominal_held0`, `_held1`), and their slowest-of (`aged_hold_nominal`) and fastest-of (`aged_hold_nominal_min`) bounds |
| domain | each cell declares `max_transition`, `min_capacitance` and `max_capacitance` per mode, chosen from the measured grid so that every fresh delay stays clear of zero and every output transition at `max_capacitance` stays on the slew axis |
| characterisation | one ngspice process per cell and mode in pipe mode, entering corners and points with `alter`; a step rule that the time-step probe holds to 0.1 ps |
| checks | the characteriser's grid-centre check with axis refinement; signoff's checks on every library that has a netlist (`signoff/ci.toml`); at fixed unseen points inside the domain of each mode (`tests/cases/unseen/`), the `shift_unseen` row on each aged library and the `static_unseen` row on the slowest-of and fastest-of libraries (`signoff/ci_static.toml`) |

A static mode holds each input at one level, so it is characterised once per held input state. The
slowest-of and fastest-of libraries bound a cell whose held state is unknown, and timed paths never
read them. The engine is described in `doc/bti_engine.md` and the characterisation in
`doc/characterisation.md`. `doc/design_review.rst` keeps the review findings with the test or run
that covers each.
