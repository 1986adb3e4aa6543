# Device tables of the five flavours

Command `make run` then `make signoff` on commit baddfd9, on 2026-12-20, in a clean clone on six
cores (`KILODAYDRIFT_JOBS=6`), with the Rust target folder outside the tree. `make run` characterises
every corner and then runs `kilodaydrift tables`, and `make signoff` runs `signoff run` on
`signoff/kdd_hvt.toml` (whose tables bench plays back all five flavours) and the two static
configurations. `make run` took 468 s, of which the tables took 46 s, and `make signoff` took 202 s.
All three configurations ended in SIGNOFF PASS.

## Sweeps

One ngspice process per flavour at 85 C, the only mode temperature of the shipped missions, with five
processes on six cores. Each table holds 193 vgs by 100 vds by 12 vbs by 5 shift nodes of five
quantities, and its overlap and junction curves.

| flavour | sweep seconds on one core | table size in memory |
|---|---|---|
| nfet_01v8 | 43.8 | 46.3 MB |
| nfet_01v8_lvt | 45.5 | 46.3 MB |
| pfet_01v8 | 44.2 | 46.3 MB |
| pfet_01v8_hvt | 40.7 | 46.3 MB |
| pfet_01v8_lvt | 43.6 | 46.3 MB |

Every table met the shift identity to 2.2e-14 of its largest value and the shift direction check.

## Playback

Worst difference at the 200 points of each mode. The `table3D` and lookup figures are over the
on-current of their shift, and the relative figure is over the device's own current wherever that
exceeds 1e-3 of the on-current. Our lookup was read at each point forward and reversed, at 0, 45 and
60 mV.

| flavour | mode | on-current at 0 / 60 mV (uA) | table3D | lookup | lookup, relative |
|---|---|---|---|---|---|
| nfet_01v8 | nominal (1.80 V) | 272.3 / 255.5 | 0.106% | 0.011% | 1.18% |
| nfet_01v8_lvt | nominal | 319.4 / 302.1 | 0.077% | 0.007% | 0.77% |
| pfet_01v8 | nominal | 193.7 / 181.1 | 0.089% | 0.010% | 1.27% |
| pfet_01v8_hvt | nominal | 143.5 / 133.0 | 0.066% | 0.007% | 0.90% |
| pfet_01v8_lvt | nominal | 159.1 / 150.3 | 0.043% | 0.004% | 0.92% |
| nfet_01v8 | safe (1.30 V) | 121.7 / 106.1 | 0.168% | 0.019% | 1.73% |
| nfet_01v8_lvt | safe | 162.3 / 145.5 | 0.115% | 0.009% | 0.61% |
| pfet_01v8 | safe | 80.7 / 70.7 | 0.186% | 0.015% | 1.29% |
| pfet_01v8_hvt | safe | 51.2 / 42.7 | 0.123% | 0.015% | 1.05% |
| pfet_01v8_lvt | safe | 78.3 / 70.5 | 0.051% | 0.007% | 1.46% |

The limits are 1%, 1% and 2%. The worst relative point (nfet_01v8 at 1.30 V, 1.73%) is a reversed
reading at vbs -0.70 V, between the body nodes at -1.0 and -0.6 V, with the device near threshold.

## Charge check

Worst entry at the 20 points, as a share of the charge's own capacitance. The tables are held to the
central differences of the instance's own charges (`table_charge`, limit 2%). ngspice's small-signal
capacitances are listed beside them and stand in `signoff/pending`.

| flavour | against the instance's charges | against ngspice's small-signal capacitances |
|---|---|---|
| nfet_01v8 | 1.18% (Csb) | 7.18% (Cdg) |
| nfet_01v8_lvt | 1.20% (Csb) | 7.50% (Cdg) |
| pfet_01v8 | 1.28% (Csb) | 14.46% (Cdb) |
| pfet_01v8_hvt | 0.91% (Csb) | 10.03% (Cdg) |
| pfet_01v8_lvt | 0.85% (Cgb) | 15.33% (Cdg) |

The largest small-signal distances all sit at the strong-inversion point (gate 1.79 V, drain 1.61 V).
They come from the diffusion resistance of each device, about 125 ohms at each end on internal nodes,
whose gm R term the small-signal matrix carries and a quasi-static table cannot (the tables' design
note gives the measurement).
The points and tables do not depend on the supply, so both modes give the same figures.

## CI

`.ci/run` on a clean clone of commit baddfd9, with an empty HOME on two cores, took 21 minutes and
ended with SIGNOFF PASS on `signoff/ci.toml` and `signoff/ci_static.toml`. Its tables bench plays back
the CI pair (nfet_01v8 and pfet_01v8_hvt) at both fresh corners, and the faults check, which now holds
ten faults, took 486 s. The planted fault `overlap_dropped` was caught by `table_charge` at 66.96%.
