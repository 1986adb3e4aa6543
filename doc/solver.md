# Transient solver

The solver times a path of cells stage by stage on the device tables, without ngspice. Each stage is
solved in a window of its own: the stage's output node, the next stage's output, and one node for
the side copies of the next stage that the stage also drives. The input waveform is known, either
the path's input ramp or the output that the previous window computed. The next stage's devices are
attached as load, so the Miller charge of the load is kept, and the stage after that loads the next
stage's output with its gate charge. Its own output is taken as the complement (VDD - v) of its
input. That gate charge matters: with it left out of the window, the worst stage of the committed
chains stood at 0.74 of its allowance at 1.80 V and 1.36 at 1.30 V, against 0.19 and 0.14 with it
(solver run). Identical side copies are solved once with their count as a multiplicity.

Every node obeys charge conservation, dQ(v)/dt + I(v) = 0, where Q and I sum the table's terminal
charges and drain current over the devices on the node, plus any fixed load. We integrate with the
trapezoidal rule on the charges and solve each step by Newton on a small dense LU (nalgebra), with
the gradient of every table quantity giving the Jacobian.

## Steps and limits

| rule | value |
|---|---|
| change of any node in one step, the input included | at most 20 mV |
| local truncation error, h^3 x''' / 12 with x''' from the third divided difference of the last four points | at most 1e-4 of the supply |
| Newton converged | update below 0.1 uV |
| Newton iterations in one step | 40 |
| halvings of one step after Newton fails | 40 |
| shortened steps in a row for node change or truncation error | 200 |
| accepted steps in one window | 400,000 |
| largest step | 1 ns |

Every limit is a count. A step that still fails after its halvings is an error that names the
stage, the time and the last Newton update, and a lookup outside a table during a step is the
table's own error with the stage, the device and the time added. Steps land on the corners of the
input ramp, and the truncation check restarts after each one.

The input is checked against the 20 mV rule like any node. Without it a 45 ps step in the quiet
time before an edge stepped over the whole input swing, the output's Miller dip of 90 mV was never
seen, and one kdd_svt stage came out 1.5 ps fast.

## Table lookup inside a window

A device whose source and body sit on the same rail, which is every device of a single-input stage,
keeps its body bias and shift for the whole transient. The solver therefore reads its table as a
function of vgs and vds alone (`src/solver/slice.rs`). At the nodes of vgs and vds it takes the
cubics along vbs and then dvt that the table's own lookup reduces to there, once, when a node is
first needed. Between nodes it uses a bicubic Hermite patch from the node values and the monotone
slopes that the table's cubic gives at each node along each axis, with no twist, so along every
grid line the patch is the table's own monotone cubic. A drain past the source is read with drain
and source exchanged, as the table does, on a second sheet whose body bias follows the exchanged
drain. The overlap and junction charges are added as in the table's lookup. On a test table whose
corners all differ, the slice matches the table's lookup exactly at nodes and within 2e-8 of a
1e-4 scale off the grid, in the last interval and with drain and source exchanged.

## Path files

A path file in `tests/cases/paths/` names the family, a label, the supply, the temperature, the
input slew between the kit's slew thresholds and the final load. Each `[[stage]]` gives its cell,
its fanout and the shift of every device in mV. A stage's fanout counts the copies of the next
stage's cell on its output: the next stage and fanout - 1 side copies with their outputs open. The
last stage drives the final load alone, so its fanout is 0. Shifts run from 0 to 150 mV, the
tables' last shift node.

| key | unit | range |
|---|---|---|
| `supply` | V | above 0, at most 2.0 |
| `input_slew_ps` | ps | above 0, at most 2000 |
| `final_load_ff` | fF | 0 to 500 |
| `fanout` | | 1 to 16, and 0 on the last stage |
| `dvt_mv` | mV | 0 to 150, one for every device of the cell |

The input starts low, rises 20 ps in and falls 5 ns later, and the run ends 5 ns after that. Every
stage output must settle within 1% of its rail before the next edge. Delay runs from the input's
crossing of the kit's input threshold to the output's crossing of its output threshold (50% each),
and slew between the kit's 20% and 80% thresholds, on both edges of every stage.

`kilodaydrift paths write` writes the committed chains: 8 inv_1 of each family at fanout 1 and 4,
at 1.80 V and 1.30 V, fresh, with every pfet at 60 mV and every nfet at 35 mV, and held with the
input low or high, where a stage's pfet carries 60 mV when its input is held low and its nfet 35 mV
when held high. The final load is 2 fF per unit of fanout. A test holds the committed files to the
generator. The kdd_svt and kdd_lvt inverters are templates for these chains only, and their
families have no libraries yet.

## Check against ngspice

`kilodaydrift verify solver --family F[,G]` runs every committed chain of those families at the
corner's supply. The ngspice path netlist is written from the same cell templates, one subcircuit
per stage with that stage's shifts, and ngspice runs it with the characterisation's tolerance and a
1 ps largest step. Both sides are measured by the same code. The bench prints the worst stage's
error over max(5% of the ngspice delay, 2 ps) as `stage_error_ratio`, lists every stage past 1.0 by
name, and prints the count of stages in each error band for each family, fresh and aged apart. The
`solver_stage` row of `signoff/ci.toml` runs the kdd_hvt chains at both fresh corners, and that of
`signoff/kdd_hvt.toml` runs all three families. `--paths DIR` runs other path files as a score; the
probe paths in `tests/cases/paths_probe/` (inv_1 and inv_4 in turn at uneven fanouts with shifts off
the table's nodes, inv_4 at fanout 6 into 100 fF, and a 16-stage kdd_lvt chain with shifts from a
fixed seed) are such a score and gate nothing.

`kilodaydrift solve PATH` prints every stage's delay and slew and the path delay, and with
`--deck FILE` also writes the ngspice netlist of the same path (`--model-load-only` leaves its
transient out, to time ngspice's model load). The figures of the last run are in
`runs/solver/summary.md`.

## Not built yet

Stacked stages (nand2, nor2, aoi21 and mux2) need internal nodes and side inputs in the window, and
come with those cells.
