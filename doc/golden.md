# Golden aged-delay check

Every other check simulates netlists built from the same gate-source wrapper and shifts from the same
engine, so a fault in either moves both sides of those checks together. The golden check holds them
to an independent reference on a delay. Each case is a short mission profile in `tests/cases/golden/`
with a committed reference deck of one kdd_hvt inv_1 stage. The deck instantiates the kit devices
directly, with each gate shift written as a literal voltage source, and measures the pfet-driven
rising output and the nfet-driven falling output, fresh and aged.

## Reference decks

`kilodaydrift golden write` writes the decks from `tests/cases/golden/cases.toml`. The routine that
computes their shifts (`src/verify/golden_reference.rs`) lists every stress pulse of the case one by
one and sums K((t - a)^n - (t - b)^n) with plain powers. It reads the parameter file with its own
parser and applies its own prefactor, held-state rule, duty rule and clock rule, so it shares no code
with the engine, the parameter loader or the wrapper. The clock rule is the engine's: each repetition
starts its clock at the start of a stress pulse, the phase runs on from one AC step to the next, and
any other step stops it. A device's shift is the largest in the case's mode during the last pattern
length, read where the mode is entered, at every cycle bottom of an AC step (never at the end of a
step that stops part way through a cycle) and at 65 samples through a static step.

Before it writes a deck, the routine requires the case's pfet shift to lie in the case's `pfet_mv`
band, and it sizes the case against the planted faults. A fault is caught only on a delay, and a
shift above 0.35 V stops the bench with a named error instead, so no device may pass 0.35 V with Ea
read as meV, with the recovery term dropped (an upper bound for any read instant), with 1 - duty,
with the held rule swapped, with every device aged when held, or with the clock restarted at every
step. A change of the assumed parameters that breaks this stops `golden write` with the case, the
device and the fault named.

Tests in `tests/golden.rs` require each committed deck to equal what the routine writes now, the
engine's shift of every device to match the routine's within 1e-9, and two shifts to match a hand
calculation.

## Cases

| case | profile, all at 125 C but `ea` | mode read | slew, load | pfet | nfet |
|---|---|---|---|---|---|
| `sign` | input held low for 42,000 s at 1.80 V | nominal | 40 ps, 6 fF | 16.00 mV | 0 |
| `recovery` | two AC cycles of 2e8 s at duty 0.5, 1.80 V | nominal | 100 ps, 12 fF | 16.85 mV | 8.26 mV |
| `duty` | one AC cycle of 8e14 s at signal probability 0.8 (pfet duty 0.2), 1.30 V | safe | 150 ps, 8 fF | 10.75 mV | 31.94 mV |
| `ea` | input held low for 170 s at 1.80 V and 25 C | nominal | 60 ps, 4 fF | 2.00 mV | 0 |
| `schedule` | twice: 1.5 cycles of 2e5 s at 1.60 V, 1.5 cycles at 1.30 V, 2e5 s held high at 1.80 V | safe | 120 ps, 10 fF | 10.07 mV | 8.34 mV |
| `hold_then_safe` | input held low for 20,000 s at 1.80 V, then two cycles of 1e4 s at 1.30 V | safe | 80 ps, 5 fF | 13.79 mV | 0.24 mV |

The periods are long because the model has no time scale of its own: one or two cycles at duty 0.5
give 15 to 25 mV only when K T^n is about 130 mV. With Ea read in meV a shift grows by exp(Ea/kT),
18.4 times for NBTI at 125 C and 25.5 times at the hold mission's 85 C. A sign case of 25 mV at 85 C
would reach 640 mV, so every case but `ea` runs at 125 C, and the sign case holds 16 mV, which
leaves 16% headroom (294 mV) with Ea in meV. The `schedule` case enters its 1.30 V mode half way
through a cycle, so the clock rule shows in its shifts. `hold_then_safe` reads a mode that starts
from the shifts of a held variant, as the variants of the `aged_hold_safe_held` library do. A case
whose mission has a static mode names the held variant as its cell (`kdd_hvt__inv_1__held0`), and
the reference routine reads the held level from that name by its own rule, apart from the tool's
code. The old `held_state` key is an error that says so.

## Bench

`kilodaydrift verify golden` is the bench of the `golden` and `golden_dvt` rows. For each case it
takes each device's largest shift in the case's mode from the engine and runs the characterisation
testbench at the case's slew and load on the fresh netlist, entering the aged state by altering the
gate sources as the characteriser does. Under signoff the fresh netlist is the one signoff hands the
bench, and it must equal the netlist that the wrapper writes now. The aged netlist is also written
through the wrapper and run as written, and both routes must agree within 1 fs. The reference deck
runs with the same models. Signoff's corner header comes first and each case's temperature and
supply follow it, so they replace the corner's.

| figure | row | bound |
|---|---|---|
| `error_ratio`, the worse of `delay_ratio` and `shift_error_pt` over 0.5 | `golden` | 1.0 |
| `delay_ratio`, the worst delay error over max(5%, 2 ps), both edges of every case, fresh and aged | | |
| `shift_error_pt`, the worst error of (aged - fresh) / fresh, in percentage points | | |
| `dvt_error_uv`, the worst difference between the engine's shift and the deck's literal source | `golden_dvt` | 1 uV |

The shift must be part of the row's figure because a sign flip at 16 mV moves the rise by about
3.5%, inside the 5% delay bound. `golden_dvt` catches a fault that moves a shift too little to show
on a delay.

## Planted faults

Each fault is a patch in `tests/faults/`, listed in `signoff/ci.toml` and `signoff/kdd_hvt.toml`.
signoff plants it in a copy of the project, runs `make fault-build` there and expects the named row
to fail. The copy builds into a target folder of its own, started from a copy of the shared one and
with our crate cleaned, so only our crate is compiled again. A build into the shared folder would
replace the clean tree's binary: cargo keys our crate's build by its name and not by its folder, and
a later `cargo run` in the clean tree found it fresh and ran the faulty binary. The copy also writes
the fresh netlists again, because the golden bench checks that signoff's netlist is what the wrapper
writes now.

The figures are from signoff's faults check on `signoff/kdd_hvt.toml` in the run recorded in
`runs/golden-corners/summary.md`. Each case's figure is its own `error_ratio`.

| fault | patched code | row | figure | own case |
|---|---|---|---|---|
| `sign_flipped` | every wrapper's gate source reversed (`templates/devices.sp`) | `golden` | 19.93 | `sign` 6.90 |
| `recovery_dropped` | the pulse term x^p - (x - d)^p returns x^p (`src/bti/sums.rs`) | `golden` | 158.68 | `recovery` 45.43 |
| `duty_swapped` | 1 - duty handed to the engine in an AC mode (`src/bti/stress.rs`) | `golden` | 24.49 | `duty` 24.49 |
| `ea_mev` | Ea read as meV (`src/bti/params.rs`) | `golden` | 190.28 | `ea` 24.21 |
| `held_rule_swapped` | the held-state rule swapped (`src/cells/mod.rs`) | `golden` | 5.35 | `sign` 3.48 |
| `held_all_aged` | every device aged in a static mode (`src/bti/stress.rs`) | `golden` | 2.89 | `sign` 2.20 |
| `history_dropped` | the pieces before the one in progress left out (`src/bti/schedule.rs`) | `golden` | 5.40 | `hold_then_safe` 5.40 |
| `end_of_mission` | the shift read at the end of the mission (`src/bti/stress.rs`) | `golden` | 4.60 | `schedule` 3.53 |
| `clock_restarted` | the clock started afresh at every piece (`src/bti/schedule.rs`) | `golden_dvt` | 119.4 uV | `schedule`, `error_ratio` 0.05 |

A restarted clock moves the `schedule` pfet by 1.1%, which is 0.05 of the delay bound, so only the
shift row catches it.
