# Held library: one library per static mode, one cell per held vector

Commit 461c3a2, on 2026-12-20. Every BTI parameter is assumed: bti_assumed.toml, status assumed,
sha256 9836edd92eb9082313186bc46e20ac12377654394c74e1cb70b5beb910167dfe.

| run | command | cores |
|---|---|---|
| CI sample | `kilodaydrift characterise --family kdd_hvt --corners fresh_nominal,fresh_safe,aged_orbit_nominal,aged_orbit_safe,aged_hold_nominal_held,aged_hold_nominal,aged_hold_nominal_min --sample ci`, then `signoff run` on `ci_held.toml` and `ci_static.toml` | 6 |
| release | `make run` and `make signoff` (`kdd_hvt.toml`, `kdd_hvt_held.toml`, `kdd_hvt_static_nominal.toml`, `kdd_hvt_static_safe.toml`) | 6 (`taskset -c 2-7`) |
| old libraries | commit b6c2e14, `kilodaydrift characterise --family kdd_hvt --corners fresh_safe,aged_hold_safe,aged_hold_safe_min`, which wrote `aged_hold_safe_held0` and `_held1` | 2 |
| CI | `.ci/run` on a clean clone of 461c3a2 with an empty HOME | 2 (`taskset -c 0,1`) |

## Tables against the per-state libraries

The held variants are simulated inside the family cell's own ngspice process, as the held-state
corners were, so the characterisation did not change. We compared each cell group of the old
per-state libraries with the variant's group of the held library, as text, after renaming the cell
(`kdd_hvt__inv_1` of `_held0` to `kdd_hvt__inv_1__held0`) and its table template. The nominal
libraries are the committed samples of b6c2e14, and the safe ones come from the old-libraries run.

| old library | cell | variant in the held library | numbers compared | differing |
|---|---|---|---|---|
| `kdd_hvt__aged_hold_nominal_held0` | inv_1, inv_4 | `__held0` | 1762, 1864 | none |
| `kdd_hvt__aged_hold_nominal_held1` | inv_1, inv_4 | `__held1` | 1762, 1864 | none |
| `kdd_hvt__aged_hold_safe_held0` | inv_1, inv_4 | `__held0` | 2080, 2080 | none |
| `kdd_hvt__aged_hold_safe_held1` | inv_1, inv_4 | `__held1` | 2080, 2080 | none |

Every group's text was identical, table templates included. The slowest-of and fastest-of libraries of
both modes, and the fresh and orbit samples, differ from the old ones in their comment lines only
("held variants" for "held input states", and the command). Two characterisations of the CI sample
in a row wrote byte-identical libraries.

## signoff on the held libraries

Every configuration ended in SIGNOFF PASS. The arcs figure is signoff's worst error over max(5%, 2 ps)
on each variant's delay and slew tables, on and off the grid, from `report.json`. The shift is the
worst `shift_unseen` error over the 16 committed unseen points of the mode, from the bench's
`unseen.csv`.

| variant | `aged_hold_nominal_held` arcs | shift (points) | `aged_hold_safe_held` arcs | shift (points) |
|---|---|---|---|---|
| `kdd_hvt__inv_1__held0` | 0.289 | 0.188 | 0.070 | 0.041 |
| `kdd_hvt__inv_1__held1` | 0.129 | 0.252 | 0.168 | 0.053 |
| `kdd_hvt__inv_4__held0` | 0.243 | 0.188 | 0.318 | 0.040 |
| `kdd_hvt__inv_4__held1` | 0.223 | 0.254 | 0.131 | 0.053 |

The nominal column is the same in `ci_held.toml` and `kdd_hvt_held.toml`, and the shifts equal the
per-state figures of the golden-corners run (0.188 and 0.254 point). The bounds gave
`static_unseen` 0.217 and `shift_unseen` 0.254 point at the nominal mode (`ci_static` and
`kdd_hvt_static_nominal`) and 0.090 and 0.053 point at the safe mode (`kdd_hvt_static_safe`).
`kdd_hvt.toml` passed its nine faults, and `ci.toml` its ten.

signoff's `liberty` check now reads a Verilog view of every cell. It failed at first on views
without a `specify` block ("(A => Y) has no delay in Verilog"), so each view's delay is now a table
entry of the cell's first library in the run, which the view names.

## Time

`.ci/run` took 11 minutes on two cores, and the CI sample's characterisation 187 s of it. The release
characterisation of ten corners took 166 s on six workers, and one timing group at one simulated
corner took 27.3 core seconds.
