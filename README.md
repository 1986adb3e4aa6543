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
| `make test` | the unit and ngspice tests, the CI sample characterisation, and `signoff run signoff/ci.toml` |

`.ci/run` installs what the project uses and calls `make test`. It needs Rust, ngspice on `PATH`,
the sky130A kit under `$PDK_ROOT`, and `signoff`.

## Sign-off

`signoff` is a tool this project needs: it is the project's sign-off, and it simulates our netlists
again to judge the libraries. Only a run whose last line is `SIGNOFF PASS` is signed off.
`signoff/pending` lists every figure not yet met and every part of the design not yet built, and no
release is cut while it holds a row.

## What is built

| part | state |
|---|---|
| BTI engine | DC stress and the superposition of static stress pulses; the AC and duty sums are not built yet |
| cells | kdd_hvt inv_1 and inv_4 |
| corners | fresh_nominal, fresh_safe, and aged_hold_nominal with one corner per held input state (`_held0`, `_held1`) |
| domain | each cell declares `max_transition`, `min_capacitance` and `max_capacitance` per mode, chosen from the measured grid so that every fresh delay stays clear of zero and every output transition at `max_capacitance` stays on the slew axis |
| checks | the characteriser's grid-centre check with axis refinement; the `delay_unseen`, `shift_unseen` and `held_state` rows of `signoff/ci.toml` at fixed unseen points inside the domain of each mode (`tests/cases/unseen/`) |

A static mode holds each input at one level, so the aged library of the hold mission's nominal mode
takes each table entry as the slowest of its held-state libraries. The method is in
`doc/characterisation.md`, and `doc/design_review.rst` keeps the review findings with the test or run
that covers each.
