# Device tables

The transient solver steps on tables of each device's current and charges rather than on BSIM4. We
sweep every flavour in batch ngspice at the exact geometry of the cells, through the gate-source
wrapper of `templates/devices.sp`, so that a threshold shift enters a table exactly as it enters a cell.

| flavour | W (um) | L (um) | ad, as (um2) | pd, ps (um) |
|---|---|---|---|---|
| nfet_01v8 | 0.65 | 0.15 | 0.1885 | 1.88 |
| nfet_01v8_lvt | 0.65 | 0.15 | 0.1885 | 1.88 |
| pfet_01v8 | 1.00 | 0.15 | 0.29 | 2.58 |
| pfet_01v8_hvt | 1.00 | 0.15 | 0.29 | 2.58 |
| pfet_01v8_lvt | 1.00 | 0.35 | 0.29 | 2.58 |

A test holds this table to every device line of `cells/`.

## Axes and quantities

Each table holds Id, Qg, Qd, Qs and Qb over four axes, at one temperature.

| axis | nfet | pfet |
|---|---|---|
| vgs | -2.0 to 2.0 V in 25 mV steps | the same |
| vds | 0 to 2.0 V in 25 mV steps | -2.0 to 0 V |
| vbs | -2.0, -1.5, -1.0, -0.6, -0.3, -0.15, 0 V | 0, 0.15, 0.3, 0.6, 1.0, 1.5, 2.0 V |
| dvt | 0, 30, 60, 100, 150 mV | the same |

Biases are physical, so the solver reads a pfet at its own voltages. Id is the current into the drain
terminal, read from the drain source, so it carries the junction leakage that a node sees. A table is
built for each temperature at which a mode of a mission in `missions/` runs (85 C today).

The charges are those of each terminal, with the intrinsic, overlap and junction parts together:

- The intrinsic charges are the instance's `qg`, `qd`, `qs` and `qb`. BSIM4 gives them in the nfet's
  sense, so a pfet's are negated.
- The instance's charges carry no overlap, so we integrate its `cgdo` and `cgso` over a 1 mV sweep of
  the gate from -4.2 to 4.2 V and read them at the inner gate's voltage, below the driven gate by the
  shift for an nfet and above it for a pfet. Gate-to-body overlap is `cgbo` times vgb.
- Junction charge integrates `capbd` and `capbs` over a 1 mV sweep of the body (to -4 V for an nfet,
  to 4 V for a pfet), because vbd reaches -4 V at vbs -2 V and vds 2 V.

The overlap and junction parts are zero at zero bias, and the intrinsic parts are BSIM4's own. Only
differences of charge enter a transient, so the constant is free.

## Sweep

`kilodaydrift tables [--flavours A,B]` runs one ngspice process per flavour and temperature, each in
its own folder under `build/tables/run/`, single-threaded. The deck runs the two fine sweeps, then for
each shift an `alterparam dvt` and `reset`, and for each body bias a nested `dc` of the gate (inner)
by the drain. Each grid goes to a binary raw file, and the tool checks every point's gate and drain
voltage against the grid before it takes a value. A failed run stops the build and keeps its deck
and log.

Before a table is written, its shift slices at 100 and 150 mV, whole multiples of the vgs step, are
compared with the fresh slice moved along vgs by the shift. The wrapper's source is the only
difference, so the two may differ by no more than 1e-4 of each quantity's largest magnitude. This
catches a shift that did not reach the device and a wrapper of the wrong sense.

The file (`build/tables/FLAVOUR__85C.kdt`) is a text header followed by the values as little-endian
doubles, quantity by quantity with vgs running fastest. The header gives the flavour, geometry,
temperature, the kit's model file and its SHA-256, the BTI parameter provenance, each axis, the value
count and the data's SHA-256. A file whose data do not match the count or the digest fails to load
with its name.

## Lookup

A lookup interpolates with monotone cubic Hermite splines in each axis in turn (vgs, vds, vbs, then
dvt), with the Fritsch and Butland node slopes and the shape-keeping end rule. Current and charge then
have continuous first derivatives, and monotone data stay monotone. The gradient along the four axes
is carried through every pass with forward-mode dual numbers, so it is the derivative of the
interpolant itself and not a difference of two lookups.

A bias outside any axis is an error naming the device, the bias, the axis and how far past it the
value lies. Nothing is clamped or extrapolated. A drain below the source of an nfet (above it for a
pfet) is read with drain and source exchanged (vgs' = vgs - vds, vds' = -vds, vbs' = vbs - vds), with
Id negated and Qd and Qs swapped, and a bias whose exchanged form leaves the table is an error that
names both.

## Checks

The charge check compares each table's derivatives of its four charges by the gate, drain and body
voltages (12 entries) with ngspice at the 20 fixed points of `tests/cases/tables/charge_points.csv`.
The points reach strong inversion, the linear region, sub-threshold, accumulation, the nand2 stack at
both supplies, an off transmission-gate device, and shifts on and between the axis nodes. Each
entry's error is taken over the charge's own capacitance (Cgg, Cdd, Css or Cbb), so that a cross
term near zero is judged on the scale of the node it loads. Two references are measured, each with
BSIM4's overlap and junction capacitances added:

- the central differences (2 mV) of the instance's own intrinsic charges, which are what ngspice's
  transient integrates; the `table_charge` row holds the tables to these within 2%;
- BSIM4's reported intrinsic capacitances (`cgg`, `cdg` and their siblings), which ngspice uses only
  in its Newton matrix.

In strong inversion the two references disagree. At the pfet_01v8_hvt point vgs -1.79 V, vds -1.61 V,
BSIM4 4.5 reports a `cdg` 5.5% from the difference of its own drain charge, and `cgg` 3.8% from its
gate charge's. The tables follow the charges, so against the reported capacitances they miss 2%
there. That figure is printed by the bench and stands in `signoff/pending` while it misses.

The playback builds an XSPICE `table3D` source from the 0 mV and 60 mV slices of each table (x vgs,
y vds, z vbs) and drives it, the transistor at both shifts and a third transistor at 45 mV with one
set of piecewise-linear sources stepped by a swept index. One DC sweep covers the on-current point
and the 200 points of the mode, because a `table3D` source reads its file again at each new analysis.
The points (`tests/cases/tables/playback_MODE.csv`, written by `kilodaydrift tables points`) are the
nand2 stack with A high and with A falling (stack node 1.4782 V at 1.80 V and 1.0292 V at 1.30 V,
from an operating point of two nfet_01v8 in series), an off transmission-gate device (vgs -1.7863 V),
and points drawn evenly over the mode's supply, none within 0.5 mV of a node. The error at a point is
the difference in drain current over the slice's on-current (Vgs = Vds = VDD, Vbs = 0).

| row | figure | limit | corners |
|---|---|---|---|
| `table_playback` | the `table3D` source against the transistor, 0 and 60 mV | 1% of on-current | `fresh_nominal`, `fresh_safe` |
| `table_lookup` | our own lookup against the transistor, 0, 45 and 60 mV | 1% of on-current | `fresh_nominal`, `fresh_safe` |
| `table_charge` | table derivatives against the instance's own charges | 2% of the own capacitance | `fresh_nominal` |

`table3D` interpolates values trilinearly, and it clamps a bias past its table with a ramped
derivative. Every playback point lies inside the table, so the clamp never acts, but a solver must
never lean on it. Our own lookup refuses such a bias instead.

`signoff/ci.toml` plays back the CI pair, and `signoff/kdd_hvt.toml` plays back all five flavours
until the kdd_svt and kdd_lvt configurations take their own. The figures of each flavour and mode
are in `runs/device-tables/summary.md`.
