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
| vgs | -2.4 to 2.4 V in 25 mV steps | the same |
| vds | 0 to 2.4 V in 25 mV steps, with three more nodes below 25 mV | -2.4 to 0 V |
| vbs | -2.4, -2.0, -1.8, -1.5, -1.3, -1.0, -0.6, -0.3, -0.15, 0, 0.15, 0.3 V | the same, negated |
| dvt | 0, 30, 60, 100, 150 mV | the same |

The design first stopped at 2.0 V with no forward body bias. The fresh review of the tables measured a 20 ps
edge into inv_1 driving its output to -0.154 V and 1.999 V, so an exchanged nfet saw vbs up to
+0.18 V and the lookup would have refused an ordinary inverter edge. The axes therefore reach 2.4 V
and 0.3 V of forward body bias, and the body axis has nodes at both supply rails (1.8 V and 1.3 V),
where the stack and transmission-gate devices sit.

BSIM4 turns its frame round at vds = 0, and the intrinsic drain charge bends sharply just above it.
With 25 mV nodes the charge check stood at 2.9% of Cdd on pfet_01v8_lvt near zero bias, and with
nodes continued below zero it stood at 5.9%, because the cubic then spanned the turn. The vds axis
therefore stops at zero and has nodes at 6.25, 12.5 and 18.75 mV, swept by a second `dc` of the
drain, and the worst entry of pfet_01v8_lvt is now its Cgb, 0.85% of Cgg, at the off transmission-gate
point.

Biases are physical, so the solver reads a pfet at its own voltages. Id is the current into the drain
terminal, read from the drain source, so it carries the junction leakage that a node sees. A table is
built for each temperature at which a mode of a mission in `missions/` runs (85 C today).

A lookup returns the charge on each terminal, with the intrinsic, overlap and junction parts
together:

- The grid holds the intrinsic charges, the instance's `qg`, `qd`, `qs` and `qb`. BSIM4 gives them
  in the nfet's sense, so a pfet's are negated.
- The instance's charges carry no overlap, so we integrate its `cgdo` and `cgso` over a 1 mV sweep of
  the gate from -5 to 5 V. Junction charge integrates `capbd` and `capbs` over a 1 mV sweep of the
  body from -4.8 to 0.4 V (negated for a pfet), because vbd reaches -4.8 V at vbs -2.4 V and vds
  2.4 V. Gate-to-body overlap is `cgbo` times vgb.
- Each of these parts depends on one voltage only, so it is kept as a curve of its own and not on the
  grid. A lookup reads the curve by cubic Hermite interpolation with the capacitance as the slope,
  the overlap at the inner gate's voltage (below the driven gate by the shift for an nfet, above it
  for a pfet). The overlap capacitance of some flavours turns within 20 mV of zero vgd, which a
  25 mV grid cannot follow.

The overlap and junction parts are zero at zero bias, and the intrinsic parts are BSIM4's own. Only
differences of charge enter a transient, so the constant is free. The build refuses a device whose
drain and source curves differ, because the exchange below holds for a symmetric device only.

## Sweep

`kilodaydrift tables [--flavours A,B]` runs one ngspice process per flavour and temperature, each in
its own folder under `build/tables/run/`, single-threaded. The deck runs the two fine sweeps, then for
each shift an `alterparam dvt` and `reset`, and for each body bias a nested `dc` of the gate (inner)
by the drain. Each grid goes to a binary raw file, and the tool checks every point's gate and drain
voltage against the grid before it takes a value. A failed run stops the build and keeps its deck
and log.

Two checks run before a table is written:

- The shift slices at 100 and 150 mV, whole multiples of the vgs step, must equal the fresh slice
  moved along vgs by the shift, to 1e-4 of each quantity's largest magnitude. The wrapper's source
  is the only difference, so this catches a shift that did not reach the device.
- A 60 mV shift must lower the on-current (Vgs = Vds = 1.80 V, Vbs = 0) by 2% to 20%. The identity
  above holds for a series gate source of either sense, so this is what catches a wrapper of the
  wrong sense.

The file (`build/tables/FLAVOUR__85C.kdt`) is a text header followed by the values as little-endian
doubles, quantity by quantity with vgs running fastest, and then each curve's charges and
capacitances. The header gives the flavour, geometry, temperature, the model library and section,
one SHA-256 over every model file that the section loads (followed through each `.include` and
nested `.lib`), the BTI parameter provenance, each axis, each curve's first voltage, step and count,
`cgbo`, the grid's value count and the data's SHA-256. A file whose data do not match the count or
the digest fails to load with its name.

## Lookup

A lookup interpolates with monotone cubic Hermite splines in each axis in turn (vgs, vds, vbs, then
dvt), with the Fritsch and Butland node slopes and the shape-keeping end rule. Monotone data stay
monotone, and current and charge have continuous first derivatives along each axis. The gradient
along the four axes is carried through every pass with forward-mode dual numbers, so it is the
derivative of the interpolant itself and not a difference of two lookups.

Two limits of the method are known. A node slope is a harmonic mean of two secants and drops to zero
where they change sign, so the derivative along an earlier axis can kink where a later axis's
secants change sign (on the first tables the review counted about 5,000 such stencils of Qs along vds
in 445,000, worth at most 0.3% of Css). Id at vds = 0 also steps by the junction leakage of both
ends, at picoampere level, between the forward and the exchanged reading.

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
term near zero is judged on the scale of the node it loads. Two references are measured:

- the central differences (2 mV) of the instance's own intrinsic charges, with BSIM4's overlap and
  junction capacitances added. This holds the table's construction (interpolation, the overlap and
  junction curves, the pfet sense), and the `table_charge` row holds it within 2%.
- ngspice's small-signal capacitances, from an AC run at 1 MHz with the gate, drain and body driven
  in turn. A slow ramp in a transient gave the same capacitances to four digits, so these are what
  ngspice's transients follow.

The two references disagree in the drain and source rows. On nfet_01v8 at Vgs = Vds = 1.8 V and
Vbs = -0.3 V, the small-signal Cdg is -0.3587 fF, the difference of BSIM4's reported drain charge
less the overlap gives -0.3289 fF, and BSIM4's reported `cdg` less the overlap gives -0.3359 fF. In
the review's measurement the gate row agreed to five digits. Most of the gap comes from the series
resistance of the kit's devices. Each carries
the sheet resistance of its diffusion (`rsh` = 89.1 nf / w + 443.5, 580 ohms a square at 0.65 um)
times `nrs` and `nrd` (0.215 squares) on internal nodes, about 125 ohms at each end. At that bias
the instance's own vgs is 1.7674 V, so the source node inside sits 32.6 mV above the terminal at
260 uA, which is 125 ohms. In a transient the gate's displacement current passes through that
resistance, moves the inner source and so moves the channel current by gm R (0.037 here) times
itself. The AC run and a slow ramp both carry that term, which is why the instance's channel current
read at 1.8 V differed by 6.2 nA between a rising and a falling gate ramp at 2e8 V/s, scaling with
the rate. Worked out with the source resistance alone, (gm + gmbs + gds) Rs Csg gives 0.018 fF of the
0.030 fF difference in Cdg, and the rest is not yet accounted for. A table of charges at the
terminals is quasi-static and cannot carry such a term, so the tables stand 7% to 15% of Cdd from the
small-signal matrix in strong inversion, and `signoff/pending` holds that figure. In a switching
stage the term is gm R times a displacement current, small beside the channel current. The solver's stage check against ngspice will measure it, and tables of the device
inside its resistances, with the resistances as nodes of the solver's own, are the fix to weigh there.

The playback builds an XSPICE `table3D` source from the 0 mV and 60 mV slices of each table (x vgs,
y vds, z vbs) and drives it, the transistor at both shifts and a third transistor at 45 mV with one
set of piecewise-linear sources stepped by a swept index. One DC sweep covers the on-current point
and the 200 points of the mode, because a `table3D` source reads its file again at each new analysis.
The points (`tests/cases/tables/playback_MODE.csv`, written by `kilodaydrift tables points`) are:

- the nand2 stack with A high and with A falling (stack node 1.4782 V at 1.80 V and 1.0292 V at
  1.30 V, from an operating point of two nfet_01v8 in series);
- an off transmission-gate device (vgs -1.7863 V at 1.80 V);
- 197 biases that a cell can reach, drawn as gate and channel-end voltages between the rails with the
  body on its rail and the higher end as the drain, none within 0.5 mV of a node.

Our own lookup is read at every point forward and with drain and source named the other way round,
so the exchange is compared with the transistor as well. The error at a point is the difference in
drain current over the slice's on-current (Vgs = Vds = VDD, Vbs = 0), and for our lookup also over
the device's own current wherever that exceeds 1e-3 of the on-current.

| row | figure | limit | corners |
|---|---|---|---|
| `table_playback` | the `table3D` source against the transistor, 0 and 60 mV | 1% of on-current | `fresh_nominal`, `fresh_safe` |
| `table_lookup` | our lookup against the transistor, 0, 45 and 60 mV, both namings | 1% of on-current | `fresh_nominal`, `fresh_safe` |
| `table_lookup_relative` | the same, above 1e-3 of the on-current | 2% of the device's current | `fresh_nominal`, `fresh_safe` |
| `table_charge` | table derivatives against the instance's own charges | 2% of the own capacitance | `fresh_nominal` |

`table3D` interpolates values trilinearly and clamps a bias past its table with a ramped derivative.
Every playback point lies inside the table, so the clamp never acts, but a solver must never lean on
it. Our own lookup refuses such a bias instead.

`signoff/ci.toml` plays back the CI pair, and `signoff/kdd_hvt.toml` plays back all five flavours
until the kdd_svt and kdd_lvt configurations take their own. A planted fault (`overlap_dropped`)
leaves the gate overlap charges out of the tables, and `table_charge` must catch it. The figures of
each flavour and mode are in `runs/device-tables/summary.md`.
