Design review
=============

The first findings come from the "Design review of the architecture", which records three reviewers
who saw only the requirements and the plan and reported a fault only with a failing case. Each
finding below carries the fix that the plan took and the test or run that must cover it. A covering test that does not exist yet is
marked so, and its part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - DR1
     - serious
     - A kdd_hvt nand2_1 at 1.80 V with A high and B low settles its stack node at 1.48 V, so the upper
       nfet sees Vbs and, when A falls, Vgs near -1.48 V. Tables that stopped at Vbs -0.6 V and Vgs
       -0.2 V clamped the current 34% to 74% high.
     - Tables span Vgs -2.0 to 2.0 V and Vbs 0 to -2.0 V. A lookup outside a table is an error.
       Playback includes the stack and transmission-gate biases.
     - ``solver_stage`` on nand2, nor2, aoi21 and mux2 chains; ``table_playback`` and ``table_lookup``
       at the stack and transmission-gate points of both modes; the edge tests of ``tests/tables.rs``
     - in part: the table rows and tests exist, ``solver_stage`` waits for the solver and the stacked cells
   * - DR2
     - serious
     - On a kdd_hvt chain at 1.30 V with pfets at 60 mV and nfets at 35 mV, maps taken with a fresh
       driver gave -11.9% where ngspice gave -13.7%. A nor2 rise slows 22% where the inverter map says 19%.
     - Each map has a second axis, the driving stage's opposite shift, taken at the dip chain's fanout.
       Maps translate inverter-chain stages only, and other cells take their aged delay from the aged Liberty.
     - ``dip_check`` and ``map_unseen`` on the hold chain at 1.30 V and 1.80 V
     - no
   * - DR3
     - serious
     - A sign flip in the wrapper template moves the aged Liberty and every netlist that the other
       checks simulate together, so they all still pass.
     - A golden check on committed reference decks that instantiate the kit devices directly with
       literal gate sources; a sign unit test for both device kinds.
     - ``tests/wrapper_sign.rs`` (both kinds, 50 mV within 0.5%); fault ``sign_flipped`` caught by
       ``golden`` (``error_ratio`` 19.9, the sign case 6.9, in signoff's faults check in
       ``runs/golden-corners/summary.md``)
     - yes
   * - DR4
     - serious
     - With the recovery term dropped the shift grows about m/((1 + n) d) times, so a golden case of
       1,000 cycles gives about 2 V, the pfet never switches and the crash is no catch.
     - The golden relaxation case has one or two cycles and a true shift of 15 to 25 mV. A shift past
       a table or map axis is a named error.
     - fault ``recovery_dropped`` caught by ``golden`` (two cycles, true pfet 16.9 mV, faulty 187 mV);
       shifts above 0.35 V are refused by the engine, the netlist writer and the testbench
       (``bti::check_shift``); ``no_planted_fault_takes_a_case_past_what_every_cell_switches_with`` in
       ``tests/golden.rs``. No table or map exists yet, so their axis errors stand with those parts in
       ``signoff/pending``
     - yes, axes with tables and maps
   * - DR5
     - serious
     - On the 5-year orbit at 1e4 times, 1,024 direct repetitions of 1,024-term sums cost 1,200 to
       2,100 s, and an exhaustive test to m = 1e6 takes over 8 minutes.
     - Only the 32 nearest pulses are added directly; older trains and repetitions are
       Euler-Maclaurin sums; the test covers every m to 2048 and 50 log-spaced m to 1e6.
     - ``sums::tests::closed_form_equals_a_running_direct_sum`` (every m to 2048 and 50 log-spaced m
       to 1e6, within 1e-9); ``orbit_repetitions_summed_equal_every_piece_added`` in
       ``tests/engine.rs`` (within 1e-6); ``kilodaydrift bti bench`` in ``runs/bti-engine/summary.md``
       (0.79 to 1.07 s for the orbit at 1e4 times on one core)
     - yes
   * - DR6
     - serious
     - A trace row with clock 0, or a mode with activity 0, gives NaN, and ``fold(0.0, f64::max)``
       over [0, NaN] returns 0, so the aged library equals the fresh one.
     - Zero clock times activity follows the static rule; the loaders refuse values past their limits;
       a non-finite shift is an error; extremes are taken with an explicit NaN test.
     - ``greatest``, ``least`` and ``largest_of`` tests (both orders, NaN in each place); mission,
       trace and parameter limits just past each edge (``tests/mission.rs``, ``tests/engine.rs``); a
       stopped clock and zero activity taking the static rule; a non-finite prefactor naming its step
     - yes
   * - DR7
     - serious
     - A kdd_hvt rise arc at 1.80 V, hold-aged, at 23.2 ps and 0.5 fF: ngspice shift +6.24%, library
       +7.25%, while both delays pass 5%.
     - The characteriser checks delay and shift at the check points of every grid cell and adds axis
       points where either misses; fresh and aged libraries of one mode share axes.
     - ``shift_unseen``; the characteriser's check points
     - yes
   * - DR8
     - serious
     - Duty 0.2 read as 0.8 at 1.80 V moves the rise delay 4.4%, inside the 5% delay bound.
     - The golden duty case runs at 1.30 V with a true pfet shift of 10 mV or more, and the golden
       check holds the shift to 0.5 point too.
     - fault ``duty_swapped`` caught by ``golden`` (true pfet 10.8 mV at 1.30 V, faulty 67.8 mV, shift
       off by 12.2 points)
     - yes
   * - DR9
     - serious
     - Each fault run remakes what its patch touches, about 10 minutes with tables and maps, against
       7 minutes planned for all five faults.
     - The Rust target folder lives outside the tree, and fault builds remake only the binary and the
       golden decks.
     - CI time with the nine faults in ``runs/golden-corners/summary.md`` (17.9 minutes on two cores,
       382 s of it the faults). A fault's copy builds into a target folder of its own (``make
       fault-build``), because a build into the shared one replaced the clean tree's binary
     - yes
   * - DR10
     - minor
     - The meV fault through a build that runs the hold mission gives about 1.5 V on the pfets, a crash.
     - Golden cases never run the shipped missions; the meV case is a short 25 C stress with a true 2 mV.
     - fault ``ea_mev`` caught by ``golden``. The meV fault grows every case's shift by at least 18.4
       times, so the other cases run at 125 C and the sign case holds 16 mV rather than 25 mV, which
       would reach 640 mV at 85 C (GR2, GR9)
     - yes

Second review
-------------

These cases came from a second reading of the plan and the specification, with nothing simulated.
Each was checked here with the shortest run that shows it, where a run serves.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - SR1
     - serious
     - A path that ngspice slows by 3% passes ``path_delay`` (10%) and ``path_stage`` (5% or 2 ps) even
       when OpenSTA links the fresh library for both runs, so a 0% slowdown passes.
     - Every path also compares OpenSTA's (aged - fresh) / fresh with ngspice's, within 0.5 point.
     - a path shift row with the OpenSTA paths (pending ``kdd:part:paths``)
     - no
   * - SR2
     - serious
     - Held true: kdd_hvt inv_1 at 1.80 V and 85 C, 1.5 ns input and 0.5 fF. Held with A low (pfet
       59.9 mV, nfet fresh) the rise takes 259.5 ps, while ageing both devices gives 239.2 ps, 8.5%
       faster, because the aged nfet opposes the rise less. Against that library, the slowest held
       state at the unseen point 784.5 ps and 1.07 fF fell 18% slower (ratio 3.10). Ageing every
       device does not bound a held state.
     - A static aged corner is simulated once per held input state, each a corner of its own that
       signoff judges against its own netlist, and the library of the static corner takes each table
       entry as the slowest of them. The ``static_unseen`` row holds that library to the slowest held
       state at the unseen points.
     - signoff's ``arcs`` on corners ``aged_hold_nominal_held0`` and ``_held1`` of ``signoff/ci.toml``;
       ``static_unseen`` in ``signoff/ci_static.toml``
     - yes
   * - SR3
     - serious
     - One aoi21 B1 group cannot fit its three side states: the pull-up is about 1.5R with A1 A2 = 00
       and 2R with 01 or 10.
     - One B1 group per side state with its ``when``, and a default group holding the slowest; arc and
       path checks in every state.
     - with aoi21_1 (pending ``kdd:cell:aoi21_1``)
     - no
   * - SR4
     - serious
     - The spec rows live only in ``signoff/ci.toml``, whose sample is kdd_hvt alone, so the family
       configurations could pass with no path, shift or solver row.
     - Each family configuration carries every spec row over all its cells and six corners, and must
       pass before a release; ``ci.toml`` is the smaller sample of the same rows.
     - the family configurations (pending ``kdd:part:family_configs``)
     - no
   * - SR5
     - serious
     - One signal probability for every cell gives alternate stages of a chain the wrong duty: at 0.2,
       the second stage's nfet is high 80% of the time and shifts about 28 mV where the library uses 7 mV.
     - Propagate signal probability along each path and age each instance for its own input
       probabilities, with the same shifts in the ngspice path netlist.
     - with the AC sums and the paths (pending ``kdd:engine:signal_probability``)
     - no
   * - SR6
     - serious
     - No check covers the Euler-Maclaurin sum over pattern repetitions, and every gate takes the same
       orbit shift on both sides, so a factor of two passes.
     - Test the periodic sum against a direct segment-by-segment sum for a short pattern and once for
       the whole orbit mission in both modes, to 1e-6.
     - with the periodic schedules (pending ``kdd:engine:repetition_check``)
     - no

Findings of the first cells
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - FC1
     - serious
     - The kdd_hvt inverters fall in negative time at slow inputs and light loads (inv_1 at 1.5 ns and
       0.5 fF: -23 ps fresh, +12 ps aged), because the hvt pfet sets a low trip point. Where the fresh
       delay crosses zero the relative shift is the fresh delay's own interpolation error over a
       vanishing denominator, and the centre check at 1216 ps and 0.90 fF read 68 points, which no
       grid removes.
     - Withdrawn with TR4 below. The first fix compared the aged-minus-fresh difference below 40 ps
       of fresh delay, which eased the gate. Each library now declares a domain that keeps the fresh
       delay clear of zero, and the relative form holds inside it.
     - ``shift_unseen`` and the centre check, both in the relative form
     - yes

Review of the held-state change
-------------------------------

The change above (held-state corners and their envelope, and the shift below 40 ps) was given to one
fresh reviewer who saw only the requirements and the plan, and who ran its own ngspice probes of the
kdd_hvt inverter at 85 C. The findings and what was done with each follow.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - RR1
     - serious
     - The envelope bounds delay from above only, and ageing speeds some arcs up. inv_1 at 1.80 V,
       1.5 ns and 0.5 fF falls in -45.06 ps held low against -23.38 ps fresh, and rises in 191.38 ps
       held high against 213.64 ps fresh, so neither the envelope nor the fresh library bounds the
       fastest aged state for a hold check.
     - A fastest-of library (``aged_hold_nominal_min``) takes each entry as the fastest of the held
       states and fresh. It is a bound for a cell whose held state is unknown, because a timed path
       takes each instance's own held-state cell.
     - ``static_unseen`` in ``signoff/ci_static.toml`` at ``aged_hold_nominal_min``, against the
       fastest of the held states and fresh in ngspice; an OpenSTA hold check with the paths (pending
       ``kdd:part:paths``)
     - library yes, hold check no
   * - RR2
     - serious
     - aged_hold_safe would still stress every device. inv_1 at 1.30 V, 1.5 ns and 0.5 fF falls 25.38%
       slower with every device aged and 26.13% slower held high, 0.75 point apart.
     - Split aged_hold_safe by the held state of the nominal mode, with the same envelope.
     - with aged_hold_safe (pending ``kdd:corner:aged_hold_safe``)
     - no
   * - RR3
     - serious
     - AC corners age every net at signal probability 0.5. With orbit shifts at probability 0.1 the
       rise at 1.80 V, 1.5 ns and 0.5 fF is 8.9% slower than the library's.
     - An envelope over signal probability, or per-net probabilities checked by the path tool.
     - with the AC sums (pending ``kdd:engine:signal_probability``)
     - no
   * - RR4
     - serious
     - A swapped held-state rule only relabels the held states, and a return to ageing every device
       changes the benches' reference netlists too, so no bench sees either.
     - A hand-written deck of kit devices with a literal gate source for one held state, against the
       tool's own netlist of that state; planted faults with the golden check.
     - ``tests/characterise.rs`` (inv_1 held low, rise and fall within 0.5%); faults pending
       (``kdd:fault:held_rule``)
     - test yes, faults no
   * - RR5
     - serious
     - The 40 ps form applies where the relative shift is well defined and drops the fresh-error term:
       at 401.9 ps and 0.897 fF (36.38 ps fresh) a library 1 ps high in fresh and aged passes with no
       error while its relative shift is 0.82 point off. It eases the gate.
     - Held true. The difference form is withdrawn (TR4 below): the relative form holds at every
       centre and unseen point inside the declared domain.
     - ``shift_error_pt`` unit test with the 1 ps offset case (0.82 point)
     - yes
   * - RR6
     - minor
     - Held corners by input-state index differ between cells with 2, 4 and 8 states, and signoff
       judges every cell at every corner; the envelope is in no signoff corner.
     - One configuration per input count. The slowest-of and fastest-of libraries stand in a
       configuration of their own, in which signoff's ``liberty`` check reads them with OpenSTA and Yosys.
     - ``signoff/ci_static.toml``; configurations per input count with the family configurations
       (pending ``kdd:part:family_configs``)
     - read check yes, per input count no
   * - RR7
     - minor
     - The plan change did not say that the centre check runs on every held state; before refinement
       the envelope's fall at 1039.9 ps and 0.897 fF read 3.6 ps low.
     - Held-state corners are ordinary aged corners of the mode in the centre check, and the envelope
       is checked at the centres too.
     - characteriser report, ``build/reports/characterise_kdd_hvt.md``
     - yes

Review of the changes after the first cells
-------------------------------------------

These findings come from the "Review of the changes after the first cells" in the design review. They
were found by reading the requirements and the changed plan, and TR6 and TR7 also by reading the first
cells' code and by a probe at 24 points drawn with a new seed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - TR1
     - serious
     - An inv_1 chain held low ages the pfets of odd stages and the nfets of even stages, so on a rising
       input every stage is at or below its fresh delay, while the slowest-of library takes each edge
       from its slower held state, so it times the path slow.
     - Timed paths never read the slowest-of or the fastest-of library. The held vector is propagated
       along the path, and each instance takes the cell of its own held state as a variant. The two
       bounds are judged cell by cell (``static_unseen``).
     - ``path_delay`` and ``path_shift`` on a held chain (pending ``kdd:part:paths``); ``static_unseen``
       in ``signoff/ci_static.toml`` for the bounds
     - bounds yes, paths no
   * - TR2
     - serious
     - About 116 core seconds per timing group and corner, with refinement to 18 x 15 and the centre
       checks, put a four-cell CI sample at 71 to 82 minutes on 2 cores. ``reset`` rebuilds the circuit,
       so pipe mode with ``alterparam`` and ``reset`` saves less than planned.
     - The CI sample is inv_1 and nand2_1. Shifts, edges and loads change by ``alter`` without
       ``reset``. Budgets are restated from the measured figure.
     - CI time on 2 cores in each run summary; one ngspice process per cell and mode
       (``src/characterise/session.rs``, ``runs/characterise-speed/summary.md``)
     - yes
   * - TR3
     - serious
     - A variant keyed by its most stressed device's duty names an inverter after a nand2 (nfet 0.75,
       pfet 0.25) and one after a nor2 (0.25, 0.75) alike, and their rises differ by about 7% at 1.30 V.
       A duty tolerance of 0.05 leaves about 0.6 point of path shift.
     - Variants are keyed by the whole vector of device duties, rounded to 0.02.
     - ``path_shift`` on a mixed path (pending ``kdd:part:paths`` and ``kdd:engine:signal_probability``)
     - no
   * - TR4
     - serious
     - The floored figure (aged - fresh) / max(fresh, 40 ps) lets 0.2 ps of error pass at a fresh
       delay of 10 ps, two points of the relative shift. A draw with a new seed read 54 points at
       1073.8 ps and 0.61 fF, where the fresh fall is 4.2 ps.
     - The floor is withdrawn. Each cell declares ``max_transition``, ``min_capacitance`` and
       ``max_capacitance`` per mode, chosen from the measured grid, and the relative shift holds
       inside. A fresh delay is clear of zero when it is 2 ps or more and a 0.1 ps error on fresh and
       aged moves the shift by at most 0.5 point. The second rule came from a second testbench
       written apart from the project's code: with the 2 ps rule alone, at 1.5 ns and 1.30 fF (5.4 ps
       fresh, +682% held high) it agreed with the library within 0.013 ps and read the shift 1.73
       points apart. A fresh delay at or below zero inside the domain is an error. The unseen points
       are drawn inside the domain, per mode.
     - ``shift_unseen``; the centre check; unit tests of ``shift_error_pt`` just past 0.5 point in
       each sign and at a fresh delay of zero or less, and of ``clearance`` just past each rule
     - yes
   * - TR5
     - minor
     - CI would run ``kitref.toml`` whole with two of its five cells built, and a permanent 'tool:' row
       for the slowest-of library would bar every release.
     - A kit-reference configuration of CI's own. The slowest-of and fastest-of libraries take
       signoff's bench route, in which a bench with binding rows stands in for the logic and arcs
       checks while signoff still reads the library.
     - ``signoff/ci_static.toml``, whose ``static`` bench reads signoff's netlist file for held state 0;
       ``signoff/kitref_ci.toml`` (pending ``kdd:part:kit_reference``)
     - bounds yes, kit reference no
   * - TR6
     - serious
     - At 150 fF the fresh_safe inv_1 rises in 2.98 ns, past the 1.5 ns slew axis, so a stage it
       drives is read outside its table.
     - ``max_capacitance`` is the largest load at which every output transition, at every corner of
       the mode and every slew up to ``max_transition``, stays within the last slew index. The writer
       refuses a library whose tables break it.
     - ``LibCell::check_domain`` in the writer, with a unit test just past the last slew index;
       ``transition_load`` unit tests
     - yes
   * - TR7
     - serious
     - A cell still missing after the last round aborted the run ("grid point never simulated"), the
       row was keyed by the family, and the worst error came from a fold that drops NaN.
     - Axis points are added only when another round simulates them. A cell that misses is left out
       of that corner's library under the configuration's key, and the rest is written. The worst
       error is taken with ``greatest``. ``verify`` treats a listed left-out cell as absent.
     - ``missed_cells_are_left_out_with_their_worst_error`` in ``src/flow.rs``; ``cell_without_a_domain_is_left_out_and_verify_judges_the_rest`` in ``tests/characterise.rs`` (a 3 x 3 grid on which inv_4 has no domain)
     - yes

Review of the BTI engine
------------------------

One reviewer, who saw only the engine's requirements, the plan as built and the code, wrote 33
cases in a clone of the project, each against a sum of every pulse written from the mission file
or worked by hand. Nineteen passed and fourteen failed, from the thirteen causes below. The
reviewer's brute force started every piece's clock with stress. The fix for ER6 to ER8 keeps the
clock running from one AC piece to the next, so the covering cases in ``tests/engine_brute.rs`` are
the reviewer's missions and instants with a brute force that follows that rule.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - ER1
     - serious
     - The hold mission with its nominal mode at the paper's 1 GHz and 5% activity (m = 7.884e15) failed
       with a NaN where 29.95 mV was due.
     - At a cycle bottom past 2^52, u - duty rounds up to u, so the count of ended pulses came out one
       too high and the nearest term was taken at x = 0. The count is now stepped back until the
       nearest term lies at or past the duty.
     - ``paper_rate_for_five_years``; ``bottoms_past_two_to_the_52_and_with_duty_near_zero``
     - yes
   * - ER2
     - serious
     - ``Schedule::shift`` at the bottoms 7883999999999998 and 5e15 of one piece of the paper's length:
       NaN.
     - As ER1.
     - ``bottoms_past_two_to_the_52_and_with_duty_near_zero``
     - yes
   * - ER3
     - serious
     - The orbit with signal probability 1e-7 in nominal (an nfet duty of 1e-7): NaN in repetition 27662.
     - As ER1, where the duty is below half the float spacing at u.
     - ``orbit_with_a_rarely_high_net``
     - yes
   * - ER4
     - serious
     - Duty 2e-7 at the bottoms 3e10 and 3e10 + 1: NaN.
     - As ER1.
     - ``bottoms_past_two_to_the_52_and_with_duty_near_zero``
     - yes
   * - ER5
     - minor
     - ``At::Seconds`` one float step before a pulse ends (1000.29999999999995453 at duty 0.3): NaN.
     - As ER1.
     - ``time_just_before_a_pulse_ends``
     - yes
   * - ER6
     - serious
     - A 0.375 s ramp into a mode of period 1 s and duty 0.3: every ramp segment restarted its clock with
       stress, so short segments were stressed throughout. The engine reported 1.111 mV at the top of
       a pulse, where the largest bottom was 0.354 mV, and kept doubling to 1,024 segments.
     - The clock runs on through a ramp's pieces and into the step, and the search counts a piece's
       start only where the mode is entered. Ramp pieces are searched at their cycle bottoms like the
       rest.
     - ``ramped_missions``; ``fixed_ramp_count_against_every_pulse``
     - yes
   * - ER7
     - serious
     - A pattern (fast 2 s, slow 5 s, fast 6.25 s) whose last step ends inside a pulse, after which the
       next repetition starts in the same mode: the repetition's start was taken as an entry, 1.369 mV
       against 0.421 mV.
     - An instant counts as an entry only where the piece before it, in the previous repetition if
       need be, is of another mode.
     - ``same_mode_across_the_repetition_boundary``
     - yes
   * - ER8
     - serious
     - Trace rows of 6.5 and 2.25 nominal cycles: the second row's start, at the top of a pulse, was
       reported (1.549 mV against 0.559 mV).
     - As ER6 and ER7; the clock also runs on from one trace row to the next.
     - ``trace_rows_of_one_mode_carry_the_clock``; ``trace_mission_against_every_pulse``
     - yes
   * - ER9
     - moderate
     - A cut tail 0.25 s into a step of period 2 s has no whole cycle, and it was searched in seconds,
       inside a pulse: 5% and 13% high.
     - An AC piece is searched only at its cycle bottoms, and a piece without one offers none.
     - ``three_step_mission_with_a_cut_tail``; ``few_repetitions_through_the_repetition_sum``
     - yes
   * - ER10
     - minor
     - The orbit's safe step held 359999979 whole cycles and a cut one where 359999980 are due, and a
       safe ramp segment ended in a sliver of 4e-8 cycle.
     - The whole-cycle tolerance also covers the rounding of the piece's end times.
     - ``orbit_steps_hold_whole_cycles``
     - yes
   * - ER11
     - minor
     - A ramp between equal supplies reported 2 ramp segments, though no piece is a ramp.
     - The count is reported only where the written schedule holds a ramp piece.
     - ``ramp_between_equal_supplies_reports_no_segments``
     - yes
   * - ER12
     - minor
     - A mission that ends before its parked step: "mode 1 never occurs in the last pattern".
     - The error names the file, the mode and the mechanism.
     - ``mode_absent_from_the_last_pattern_is_named``
     - yes
   * - ER13
     - minor
     - A trace without a ``mode`` column, used by a mission: "mode = '' is not a mode".
     - The mission loader says that its trace needs a mode column, at the row's line.
     - ``mission_trace_without_a_mode_column_fails_on_its_row``
     - yes

One more case was found while the fixes were checked, by searching the ramp pieces of the hold
mission with DC stress in every mode.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - ER14
     - serious
     - Nanoseconds into the ramp into safe mode, after 5 years of DC stress, the shift read 59.96 mV
       where the nominal end gives 59.92 mV and the ramp can only lower it. The gap since the DC piece
       ended was taken as the difference of two times near 1.5768e8 s, which round to 3e-8 s, so the
       relaxation was lost while the ramp's own new pulse grew.
     - A piece that has ended is summed from the gap to its start and the gap to its end, each taken
       from the nearby piece boundaries.
     - ``dc_stress_into_a_ramp_after_five_years_does_not_rise`` in ``tests/engine.rs``
     - yes

The cases that passed are kept in ``tests/engine_brute.rs``:

- ``train_sum`` against every term at n from 0.01 to 0.99 and duty from 1e-9 to 1 - 1e-9, and equation (5) worked by hand
- shifts at 800 drawn times inside pulses and cut cycles, one repetition and 25 with a cut tail
- the sum over repetitions at small n and wide pulses, worst 5.3e-7 against the 1e-6 limit in the reviewer's run
- missions of one step, shorter than one pattern, an exact multiple of it, and with periods longer than their step
- the orbit's reported nominal instant against the sum of every step
- the mission and trace loaders on NaN, infinity, blank fields and modes, missing keys, a single mode, comment lines and CRLF line ends

Second review of the BTI engine
-------------------------------

A second reviewer, who saw the engine's requirements, the rules as built after the first review
and the code, wrote a brute force of its own that keeps each pulse edge as a pair of doubles, and
23 cases against it. Fifteen passed and eight failed, from the six causes ER15 to ER20, and
ER21 was noted in a passing case. The cases are kept in ``tests/engine_phase.rs``. The three that
waited on a wall-clock timeout now call the engine directly, because every loop is bounded by a
count, and the one past 2^53 now expects the refusal. The ER16 case at n = 0.05 was added there.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - ER15
     - serious
     - The hold mission's nominal mode at 1 GHz and 10% activity (1.5768e16 cycles, past 2^53), and a
       piece of that length asked for its last bottom: no answer after 60 s. Stepping the count of
       ended pulses back by one changed nothing, so the loop never ended.
     - The step back is taken at most twice. The schedule builders write a step of more than 8e15
       cycles as several pieces that meet at whole cycles, and a piece built by hand past that is
       refused with a named error.
     - ``five_years_at_one_gigahertz_and_ten_percent``; ``piece_past_two_to_the_53_cycles_is_refused``
     - yes
   * - ER16
     - serious
     - A 0.1 s ramp into a held-stressed 1.6 V step of a 2.8 s pattern: the largest shift lies inside the
       ramp and moved 2.3e-4 from 128 to 256 pieces, while each doubling cost four times the last
       (75 s at 256 pieces).
     - Each ramp piece offers its last bottom and only the best one is searched, so a doubling costs
       about twice the last. The count stops at 1,024 with an error naming the mode. This case settles
       at 1,024 pieces. At n = 0.05 it does not, and that case stands in ``signoff/pending``.
     - ``ramp_into_a_stressed_hold_settles``; ``ramp_into_a_stressed_hold_at_small_n`` (row
       ``kdd:engine:ramp_settling``)
     - yes, and one listed miss
   * - ER17
     - minor
     - With a whole-cycle tolerance of a cycle or more (1e15 cycles ending near 1e8 s) a whole count was
       always rounded up, so the paper's case reported its largest shift inside the next mode's ramp.
     - The tolerance is capped at a quarter cycle.
     - ``exact_whole_cycle_count_with_a_wide_tolerance``; ``paper_case_reached_inside_its_own_mode``
     - yes
   * - ER18
     - minor
     - An AC piece of 1e15 cycles ending at 1e8 s, read 1.3e-7 to 1e-4 s after its end: 1.7e-4 to 8e-7
       off, partly from ER17 and partly because only DC pieces were summed from the gap to their end.
     - An ended AC piece places its pulses from its end as well.
     - ``ended_ac_piece_seen_just_after_a_late_end``
     - yes
   * - ER19
     - minor
     - At the cycle bottoms a shift rose, fell and rose again to an end nearly level with the inner
       peak. The ternary search ran only around the best sample, so the peak was missed by up to 3.4e-5
       in a main piece and 3.4e-3 in a ramp piece.
     - The search runs around each of the four largest samples that are larger than their neighbours.
     - ``search_when_the_end_nearly_equals_an_inner_peak``; ``search_with_two_humps``
     - yes
   * - ER20
     - minor
     - A pattern of one mode whose 10 s period outlasts its 5 s step never finishes a cycle, and the
       engine found no instant of the mode in the last pattern.
     - Such a mode is read at the starts and ends of its pieces.
     - ``one_mode_whose_cycle_outlasts_its_step``
     - yes
   * - ER21
     - minor
     - An overflowing shift named the mission file twice in its message.
     - The path is added only where the message lacks it.
     - ``overflowing_shift_names_its_step``
     - yes

Review of the golden check
--------------------------

A fresh reviewer saw the golden check's requirements and the plan as first built (four cases, the
four faults of the requirements and two held-state faults, one row) and reported ten cases, each with
figures from the model and from its own ngspice runs of the cases. Its ngspice delays matched the
bench's to the printed digits. GR8 needed no change, because every extreme in the check is taken with
the explicit NaN test of ``greatest``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - GR1
     - serious
     - The golden cases have one or two cycles, and the shipped libraries about 1e15. No independent
       reference reached the engine's large-count sums: a difference of two sums taken in doubles is
       exact to 1e10 cycles and 18.5% low at 3.15e15.
     - A table of the train sum at 60 digits from Hurwitz zeta values, to 7.884e15 cycles, for three
       exponents and four duties, written by ``tests/cases/sums/hurwitz.py``; the engine's train sum and
       a one-piece schedule read at its last bottom must each agree to 1e-9.
     - ``trains_against_the_hurwitz_zeta_to_the_papers_cycle_count`` (132 rows, all within 1e-9)
     - yes
   * - GR2
     - serious
     - With Ea read as meV the sign case's pfet reached 339.8 mV and the duty case's nfet 328.1 mV, so
       A raised from 2.62e-5 to 2.70e-5 in the parameter file would turn the catch into the 0.35 V
       error, and the decks would still be written.
     - The sign case holds 16 mV (294 mV with Ea in meV). Before it writes a deck, the routine checks
       the case's pfet band and every fault variant against 0.35 V and names the case, device and
       fault that breaks it.
     - ``a_case_that_a_fault_would_take_past_the_limit_is_refused``;
       ``variants_move_the_shift_as_each_fault_would``
     - yes
   * - GR3
     - serious
     - No case had two steps, a repetition or a mode read before the mission ends. A clock restarted
       at every step or a shift read at the end of the mission escaped.
     - Case ``schedule`` (three steps, twice, read in a mode entered half way through a cycle); faults
       ``clock_restarted`` and ``end_of_mission``; row ``golden_dvt`` holds each engine shift to the
       deck's literal source within 1 uV.
     - ``clock_restarted`` caught by ``golden_dvt`` (119.4 uV); ``end_of_mission`` by ``golden``
       (4.60, ``schedule`` 3.53)
     - yes
   * - GR4
     - serious
     - Nothing covered a mode that starts from a held state's shifts (``aged_hold_safe``). A safe mode
       started from zero shifts escaped golden and CI.
     - Case ``hold_then_safe``; fault ``history_dropped``, which leaves out the pieces before the one
       in progress.
     - ``history_dropped`` caught by ``golden`` (5.40, ``hold_then_safe`` 5.40); ``aged_hold_safe_held0``
       and ``_held1`` signed off in ``signoff/kdd_hvt.toml``
     - yes
   * - GR5
     - minor
     - The reference read an AC step also at its end. For 1.25 cycles that is a peak (74.79 mV against
       11.26 mV at the bottoms), so a correct engine would fail a case that ends part way through a cycle.
     - The reference reads AC steps at their bottoms only, and at a step's end only where it falls on a
       whole cycle.
     - ``the_largest_shift_is_picked_in_either_order`` (1.5 cycles read at the bottom, not the end)
     - yes
   * - GR6
     - minor
     - A target folder copied with new times left a faulty copy's build fresh, and the clean binary ran.
     - ``make fault-build`` copies with times kept and cleans our crate before it builds.
     - signoff's faults check, every fault's own figure in ``runs/golden-corners/summary.md``
     - yes
   * - GR7
     - minor
     - The row's single figure hid which case caught each fault. Four of the probe figures came from
       the duty case.
     - The bench prints each edge of each case, and the run summary gives each fault's figure in its
       own case.
     - ``runs/golden-corners/summary.md``
     - yes
   * - GR8
     - minor
     - A NaN delay would pass a ``fold`` with ``f64::max``.
     - None needed. ``compare`` and ``worst`` take every extreme with ``greatest``, which refuses a NaN.
     - ``the_worst_edge_is_picked_in_either_order`` (a NaN ratio fails)
     - yes
   * - GR9
     - minor
     - The sign case holds less than the 25 mV asked for, and the rise moves 2% rather than 3%.
     - No case near 25 mV stays under 0.35 V with Ea in meV below 166 C, so the deviation is kept and
       stated in the golden note.
     - ``doc/golden.md``
     - yes
   * - GR10
     - minor
     - ``held_all_aged`` was caught by one edge of one case, with a figure of 2.4.
     - Cases ``schedule`` and ``hold_then_safe`` hold devices too, and the fault now fails three cases.
     - ``held_all_aged`` caught by ``golden`` (2.89; ``sign`` 2.20, ``hold_then_safe`` 2.89,
       ``schedule`` 1.07)
     - yes

The same cases found a miss in the engine, listed here with the fixes above.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - GR11
     - minor
     - In the ``schedule`` case the 1.60 V step of 1.5 cycles ends with its stress, and 1 / 5e-6 is
       199999.99999999997 s, so the next step's entry lay 2e-16 cycles past the pulse's end. With n =
       0.2 that read 7e-4 of the pulse as recovered: 10.0579 mV against 10.0652 mV by hand.
     - A pulse that ends within the rounding of the cycle counts of its piece's end is cut at the end.
     - ``entry_after_a_step_that_ends_in_stress`` in ``tests/engine.rs``;
       ``engine_matches_the_pulse_by_pulse_routine_on_every_case``
     - yes

Review of the device tables
---------------------------

A fresh reviewer saw the device-table requirements and the plan as first built (axes to 2.0 V, the
charge check against BSIM4's reported capacitances and against the differences of the instance's own
charges, 200 playback points drawn evenly over each bias axis) and reported seven cases. TB1 to TB4
were measured in its own ngspice runs and in a lookup written afresh from the built tables, and TB5
to TB7 were partly reasoned out. The fixes below were then measured again in the bench.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - TB1
     - serious
     - A 20 ps edge into inv_1 drives its output to -0.154 V and 1.999 V, and a nand2 stack node to
       -0.088 V, so exchanged nfets see vbs up to +0.18 V for 18 to 41 ps per edge, and vgs and vds
       reach 1 mV inside the 2.0 V ends. The lookup refuses those biases, so the solver could not run
       one inverter edge.
     - The vgs and vds axes reach 2.4 V, and the body axis reaches 0.3 V of forward bias. The solver
       limits its Newton updates to the table and reports a bias off the table only on an accepted
       time point.
     - ``the_pfet_axes_are_the_nfet_axes_mirrored``; ``solver_stage`` on the chains
     - in part: the axes exist, the solver does not yet
   * - TB2
     - serious
     - ngspice's small-signal capacitances, which a slow transient ramp reproduces to four digits,
       differ from the derivatives of BSIM4's reported charges in the drain and source rows: on
       nfet_01v8 at Vgs = Vds = 1.8 V and Vbs = -0.3 V, Cdg is -0.359 fF against -0.329 fF in the
       table, 7.3% of Cdd, and 10.4% of Cdd on pfet_01v8_hvt. Reference (b) inherits the table's
       value, and BSIM4's reported cdg matches neither.
     - The charge check also compares the tables with the small-signal matrix from an AC run with each
       terminal driven in turn. The cause was then found: about 125 ohms of diffusion resistance at
       each end sits on internal nodes, and the displacement current through it moves the channel
       current by gm R times itself, which no quasi-static table at the terminals can carry. The
       figure stands in ``signoff/pending``, ``table_charge`` holds the construction only, and the
       solver weighs tables of the device inside its resistances.
     - the tables bench (``small_signal_pct``); ``kdd:part:charge_small_signal``
     - open
   * - TB3
     - serious
     - Of the uniform playback points, 73% (1.80 V) and 79% (1.30 V) carry under 1% of the on-current,
       75% put a node outside the rails, and none reads a reversed device, so a 1%-of-on-current bound
       could not see a lookup error where a delay is decided.
     - The drawn points are gate and channel-end voltages between the rails with the body on its rail.
       Our lookup is read at each point forward and reversed against the transistor, and is also held
       to 2% of the device's own current above 1e-3 of the on-current.
     - ``table_lookup``, ``table_lookup_relative``;
       ``the_committed_playback_points_are_the_drawn_ones``
     - yes
   * - TB4
     - minor
     - The shift identity holds for a series gate source of either sense, so a wrapper of the wrong
       sense passes it.
     - A 60 mV shift must lower the on-current by 2% to 20% before a table is written.
     - ``the_shift_direction_holds_a_drop_between_its_limits``; ``kilodaydrift tables``
     - yes
   * - TB5
     - minor
     - Successive Hermite passes are continuous in each axis, but a node slope drops to zero where two
       secants change sign (about 5,000 stencils of Qs along vds in 445,000, at most 0.3% of Css), so a
       derivative along an earlier axis can kink there. Id at vds = 0 steps by the junction leakage of
       both ends between the forward and exchanged reading.
     - Written down in the tables' design note; both are below what a stage delay can show.
     - the tables' design note
     - yes
   * - TB6
     - minor
     - The header hashed the libs.ref model card of each flavour, which the sweep never reads; the
       deck loads the combined library's continuous models, so an edit to those left the header
       unchanged.
     - The header hashes every file that the library's tt section loads, followed through each
       ``.include`` and nested ``.lib``.
     - ``every_file_that_a_library_section_loads_is_followed_and_hashed``
     - yes
   * - TB7
     - minor
     - The off transmission-gate and stack points fell between body nodes 0.5 V apart, where the
       charge check already stood at 1.85% of Cgg against 2%.
     - Body nodes at both supply rails (1.8 V and 1.3 V).
     - ``table_charge``
     - yes

Review of the command line and input limits
-------------------------------------------

A tour of about 150 bad inputs against the built binary at 44f484c, tried as a new user would, found
five kinds wrong and eight weak among 65 kinds. The cases stay with that review, and the classes are
kept here with the test that now covers each. CL13 to CL16 were found while the fixes were built,
by reading the flags, by probing the engine at the new limits and by the tests themselves. CL17 to
CL25 come from a second tour of 320 inputs against the fixed binary, run by a helper that saw the
stated limits and the input formats but not the code's tests.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - CL1
     - serious
     - ``bti cycles --years inf`` (also ``--clock-hz inf`` and ``--years 1e300``) printed
       ``m = inf cycles`` and exited 0.
     - Each flag is held to the mission loader's rule for its key, finite and inside its range.
     - ``infinity_and_overflow_name_the_flag_and_value`` (``tests/cli.rs``)
     - yes
   * - CL2
     - serious
     - ``bti trace FILE --times 1e12`` aborted on a 16 TB allocation.
     - ``--times`` takes a whole number from 2 to 10,000.
     - ``times_have_an_upper_limit``
     - yes
   * - CL3
     - serious
     - ``bti cycles --duty 0.3`` and ``bti trace FILE --activity 0.9`` printed the default result,
       and a flag given twice took its last value.
     - Arguments are parsed with clap, each subcommand with its own flags, and a repeated flag is an
       error.
     - ``flag_of_another_subcommand_or_given_twice_is_named``
     - yes
   * - CL4
     - serious
     - A mission or trace with ``total_seconds``, a step or a row of 1e300 s, or a clock of 1e300 Hz,
       hung the engine.
     - The loader refuses a clock past 10 GHz, a duration past 8e15 s, more than 1.6e16 cycles over
       the mission at any scheduled AC mode's rate and more than 8e15 repetitions, naming the limit.
     - ``absurd_mission_durations_and_clocks_are_refused_by_the_loader``,
       ``counts_at_their_limits_load_and_just_past_fail`` (``tests/mission.rs``),
       ``trace_counts_at_their_limits_load_and_just_past_fail`` (``tests/engine.rs``)
     - yes
   * - CL5
     - serious
     - ``bti missions --family nosuch`` ignored the flag, while ``bti shifts --family nosuch``
       refused it.
     - ``bti missions`` takes no ``--family``, so the flag is an error that names it.
     - ``flag_of_another_subcommand_or_given_twice_is_named``
     - yes
   * - CL6
     - minor
     - ``bti cycle`` and ``-years 5`` printed the usage without the word that was not understood.
     - clap names an unknown subcommand or flag and suggests the nearest. A word of one dash and
       several letters is refused before clap reads it as short flags, naming the word.
     - ``unknown_words_are_named``
     - yes
   * - CL7
     - minor
     - ``bti cycles`` gave one message for any bad flag, and refused ``--activity 0`` with "within 0
       to 1, above zero".
     - Each flag has its own message with its value. A stopped clock and zero activity each have a
       message of their own.
     - ``each_flag_of_the_cycle_count_has_its_own_message``
     - yes
   * - CL8
     - minor
     - A parameter file with ``ea = 0`` failed at the 350 mV limit naming only the mission.
     - The error names the parameter file, the mechanism's table and each parameter with its factor
       of K, so ``ea = 0`` shows a factor of 1.
     - ``parameter_that_drives_a_shift_past_the_limit_is_named`` (``tests/mission.rs``)
     - yes
   * - CL9
     - minor
     - A clock of 50e12 Hz ended in an internal NaN error.
     - A clock past 10 GHz is a range error on ``clock_hz`` in a mission, a trace and a flag.
     - ``unit_slip_in_the_clock_is_a_range_error``, ``value_just_past_each_limit_fails_with_file_line_and_value``
       (missions and traces)
     - yes
   * - CL10
     - minor
     - A CSV saved with a byte-order mark failed with ``unknown column 'duration_s'``, and quoted
       fields were refused.
     - The trace reader strips a leading byte-order mark and reads each line with the csv crate, which
       takes quoted fields and CRLF.
     - ``spreadsheet_csv_reads_as_the_plain_trace`` on ``tests/cases/traces/spreadsheet.csv``,
       ``spreadsheet_csv_still_refuses_bad_columns_and_rows_by_line``
     - yes
   * - CL11
     - minor
     - A file with a byte that is not UTF-8 (the pending list, a trace) failed without the line.
     - Every text file is read through one reader that names the file, line, column and byte.
     - ``non_utf8_trace_names_its_line``, ``non_utf8_pending_list_names_its_line``,
       ``non_utf8_byte_names_the_file_and_line`` (parameters), ``non_utf8_names_the_file_and_line``
       (a mission, through the command line)
     - yes
   * - CL12
     - minor
     - Every subcommand lacked ``--help``.
     - clap gives each subcommand its help.
     - ``every_subcommand_has_help``
     - yes
   * - CL13
     - minor
     - Found by reading the flags: ``--count`` of ``unseen`` and ``verify unseen`` took any whole
       number, though each point costs two transients per arc and corner.
     - ``--count`` takes a whole number from 1 to 1,000.
     - ``flag_of_another_subcommand_or_given_twice_is_named``
     - yes
   * - CL14
     - serious
     - Found by probe: a pattern of two 0.1 s steps over 5 years took 5 s, and one of 1e-5 s steps over
       100 years had not ended after 60 s, because the sum over older repetitions still stepped over
       every summed repetition to skip it.
     - Only the first repetition and those after the summed ones are visited. The shifts of the
       patterns that the old code could finish came out equal to the byte.
     - ``counts_at_their_limits_load_and_just_past_fail`` (8e15 repetitions within 10 s)
     - yes
   * - CL15
     - serious
     - Found by probe: one AC step of 1.28e17 cycles stopped in the splitter (a part of
       8.000000000000003e15 cycles), and one of 3.15e18 gave a NaN, because the parts' ends round by
       more than a cycle past about 2^54 cycles.
     - The loader refuses a mission of more than 1.6e16 cycles at any scheduled AC mode's rate, two
       pieces, where the sum still equals the closed form.
     - ``the_missions_largest_cycle_count_sums_to_the_closed_form`` (``tests/engine_phase.rs``)
     - yes
   * - CL16
     - minor
     - Found by a test: the csv crate's record positions put the second record of a CRLF file on line
       1 and a header after a comment on line 1, so errors would have named the wrong line.
     - Lines are split first and each is read as one record, so the line is counted by the reader.
     - ``spreadsheet_csv_reads_as_the_plain_trace`` (lines 2, 3 and 4)
     - yes
   * - CL17
     - serious
     - A mission shorter than 1e-9 of its pattern (``total_seconds = 5.6e-6`` on the orbit pattern)
       panicked with an index out of bounds in ``bti trace``.
     - The sliver rule rounds away only what follows whole repetitions, so such a mission is one cut
       repetition; an instant in an empty repetition is an error, not a panic.
     - ``mission_shorter_than_a_billionth_of_its_pattern_keeps_its_time`` (``tests/mission.rs``)
     - yes
   * - CL18
     - serious
     - A carriage return inside a CSV line cut the record there, so the rest of the line was lost
       with exit 0, and a file of old Mac line ends had "no row".
     - A carriage return inside a line is an error naming the line.
     - ``lone_carriage_returns_and_utf16_are_refused_by_line`` (``tests/engine.rs``)
     - yes
   * - CL19
     - serious
     - A pattern of 50,000 steps had no limit and ran past 30 s.
     - A pattern holds at most 10,000 steps, as a trace holds 10,000 rows.
     - ``pattern_steps_stop_at_their_count``
     - yes
   * - CL20
     - serious
     - ``bti cycles --activity 1e-320`` printed a period of inf s.
     - An AC mode, row or cycle count must give a finite period 1/(clock_hz x activity).
     - ``each_flag_of_the_cycle_count_has_its_own_message``, ``spreadsheet_truth_values_and_tiny_toggle_rates``,
       ``value_just_past_each_limit_fails_with_file_line_and_value``
     - yes
   * - CL21
     - minor
     - ``bti trace`` printed shifts of 2,083 mV and 914 mV with exit 0, where every other path refuses
       a shift past 350 mV.
     - The printout refuses a shift past 350 mV, naming the time and the parameters.
     - ``trace_printout_past_the_switching_limit_names_the_parameters``
     - yes
   * - CL22
     - minor
     - ``--out ""`` or a prefix ending in ``/`` wrote hidden ``.csv`` and ``.svg`` files.
     - A prefix that is empty, ends in a separator or names a folder is an error.
     - ``output_prefix_needs_a_file_name``
     - yes
   * - CL23
     - minor
     - Misleading messages: a stray quote read as a quoted field running past the line,
       ``ramp_seconds = nan`` as negative, ``HOLD.TOML`` read as a CSV trace, and UTF-16 without its
       byte-order mark echoed NUL bytes.
     - Each message says what it found. The extension is compared without case, and a NUL byte is an
       error naming its line.
     - ``spreadsheet_csv_still_refuses_bad_columns_and_rows_by_line``, ``mission_named_in_capitals_is_still_a_mission``,
       ``lone_carriage_returns_and_utf16_are_refused_by_line``, the ``ramp_seconds = nan`` case of
       ``value_just_past_each_limit_fails_with_file_line_and_value``
     - yes
   * - CL24
     - minor
     - Parameter-file errors named the file, key and value but not the line.
     - Each key's line is read from the file's spans.
     - ``value_just_past_each_limit_fails_and_is_named`` (``tests/params.rs``)
     - yes
   * - CL25
     - minor
     - ``--duty -0.0`` was printed as "Duty -0", ``static = TRUE`` was refused, and ``--years 5e-300``
       was echoed with 300 digits.
     - -0 reads as 0, ``static`` takes any case, and ``bti cycles`` prints small and large numbers in
       exponent form.
     - ``every_key_has_a_rule_and_an_unknown_key_fails``, ``spreadsheet_truth_values_and_tiny_toggle_rates``,
       ``each_flag_of_the_cycle_count_has_its_own_message``
     - yes

Review of the held library
--------------------------

These findings come from the "Design review of the architecture" (cases CR2, CR3 and HV1 to HV3),
which moved the held states from one library per state into one held library per static mode. The
repair that builds it kept the characterisation per held vector as it was, and the held library's
tables came out equal, value for value, to the per-state libraries that it replaced
(``runs/held-library/summary.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - CR2
     - serious
     - This Yosys's ``abc -liberty`` refuses a library of one or two function classes, and its
       default ABC flow failed on the kit's own cells with three and five classes, so libraries split
       by held state, or holding only inverters, cannot map a design.
     - Every held variant of every cell of a family goes into one held library per static mode, which
       holds every cell kind of the family. Mapping uses an explicit classic ABC script, and the CI
       sample adds nor2_1 so that each library of ``ci.toml`` holds three classes.
     - ``the_held_library_holds_every_variant_of_every_cell_once`` (``src/flow.rs``); the Yosys row
       in CI and the mapping with every library in the release run come with the stacked cells
     - in part: the held library exists, Yosys mapping and nor2_1 stand in ``signoff/pending``
   * - CR3
     - serious
     - A bit-order fault that reverses the one shared definition of held-state numbers leaves every
       netlist unchanged when the golden case names its state by number: state (1,0) is numbered 1
       instead of 2 and decoded back to (1,0), so no delay moves and the fault survives.
     - A held variant is named by its levels in the cell's input order, and no number is decoded.
       A golden case names its variant as its cell, and the reference routine reads the levels from
       that name by its own rule. The fault that applies the levels in reversed order needs a cell of
       two inputs, so it comes with nand2_1.
     - ``variant_names_and_levels_round_trip`` and ``variant_digits_that_do_not_fit_the_inputs_fail_naming_both``
       (``src/cells/mod.rs``), ``garbled_and_missing_inputs_fail`` and
       ``limits_of_the_routine_fail_just_past_them`` (``tests/golden.rs``); the reversed-order fault
       on the nand2 variant case stands in ``signoff/pending`` (``kdd:fault:held_levels_reversed``)
     - in part
   * - HV1
     - serious
     - signoff judges every cell of a configuration at every corner of it. A ``ci.toml`` with cells
       built at some of its corners only fails ``CELL/CORNER/present``, and the held variants belong
       to no fresh or orbit library, so no CI configuration would judge the held library.
     - The CI sample is a set of rectangles, one configuration each: ``ci.toml`` (the inverters at
       the four fresh and orbit corners), ``ci_held.toml`` (every held variant of inv_1 and inv_4 at
       ``aged_hold_nominal_held``) and ``ci_static.toml`` (their bounds). The family has
       ``kdd_hvt.toml``, ``kdd_hvt_held.toml`` and one static configuration per mode.
     - the CI run (``runs/held-library/summary.md``)
     - yes
   * - HV2
     - serious
     - A left-out row was keyed by the name of the characterisation run, so a variant that missed at
       the held corner would be listed as ``ci:liberty:kdd_hvt__inv_4__held1/aged_hold_nominal_held/present``,
       which covers nothing in ``ci_held.toml``, while the pending check accepted it.
     - Each row is keyed by the configuration that judges its corner, from one table of corners and
       configurations (``corners::judged_by``), and the pending check requires that configuration to
       hold the row's corner and cell.
     - ``each_corner_is_keyed_by_the_configuration_that_judges_it`` (``src/corners.rs``),
       ``missed_cells_are_left_out_with_their_worst_error`` and
       ``a_corner_outside_the_ci_sample_has_no_ci_key`` (``src/flow.rs``),
       ``cell_without_a_domain_is_left_out_and_verify_judges_the_rest`` (``tests/characterise.rs``),
       ``held_variant_row_passes_under_its_own_config`` and ``row_of_a_cell_the_config_lacks_fails``
       (``src/pending.rs``)
     - yes
   * - HV3
     - serious
     - An expected corner miss listed as ``NAME:liberty:CORNER/present`` was refused by the pending
       check, and a corner removed from its configuration leaves no failing item for the row to cover.
     - A corner that misses stays in its configuration without a ``lib``, which is signoff's route.
       The pending check admits ``NAME:liberty:CORNER/present`` only for such a corner, and fails a
       configuration that has nothing left to judge.
     - ``left_out_corner_row_needs_the_corner_without_a_lib``, ``config_without_a_lib_corner_fails``
       and ``config_with_every_cell_left_out_fails`` (``src/pending.rs``)
     - yes

Repairs
-------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 16 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - RS1
     - minor
     - CI sample, safe inv_1 cell_rise at 791.4 ps and 14.16 fF: library +4.087%, ngspice +3.566%;
       its cell's centre read 0.388 point.
     - Check points on each delay table's ramp-end line.
     - ``shift_unseen``, ``kdd_hvt_safe_found.csv``
     - yes
