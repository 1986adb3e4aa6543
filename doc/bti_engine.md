# BTI engine

The engine turns a mission and the assumed parameters into the threshold shift of each device. It
follows the superposition model of "Estimation of Instantaneous Frequency Fluctuation in a Fast DVFS
Environment Using an Empirical BTI Stress-Relaxation Model" (section II). Every parameter it uses is
assumed, because the kit ships no ageing data.

## Model

A stretch of constant supply V and temperature T has the prefactor K = A exp(gamma V - Ea/kT). A
stress pulse from a to b adds K (t - a)^n while t <= b and K [(t - a)^n - (t - b)^n] after it. The
shift at t is the sum over every pulse that began before t. In an AC stretch of period t_p and
duty d, each cycle starts with d t_p of stress and then relaxes, so at the end of m cycles the sum
is the paper's equation (5), K t_p^n sum over i = 1..m of i^n - (i - d)^n. Duty 0.5 gives
equation (3), and the same sum seen from a later time gives equation (4). We read a shift at the
end of a cycle, the bottom of the zigzag, because a device has just relaxed when it switches.

## Sums

A term i^n - (i - d)^n is computed as -i^n expm1(n log1p(-d/i)). The plain difference loses every
digit once i passes about 1e12, and the paper's 5-year case at 1 GHz and 5% activity has
m = 7.884e15.

A pulse train is summed as follows:

- the 32 pulses nearest the evaluation time are added one by one, with Neumaier compensation
- the older pulses are one Euler-Maclaurin sum, with the integral, the two end terms and the B2, B4 and B6 corrections, whose derivatives are again power differences
- a train whose last pulse is more than 32 periods old is one Euler-Maclaurin sum from its first pulse
- a cut last cycle is its own pulse, of width the smaller of the duty and what is left of the cycle

Where the train is short beside its distance (a 100 us ramp seen from years later), the integral's
two ends cancel, so it is taken as a Taylor series about the near end instead.

The closed form agrees with a running compensated sum of every term to 1.9e-15 relative, for every m
up to 2048 and every 997th m up to 1e6, at n of 0.1, 0.2 and 0.5 and d of 0.05, 0.5 and 0.95 (the
`bti bench` run in `runs/bti-engine/summary.md`). The unit test holds it to 1e-9 at every m up to
2048 and 50 log-spaced m up to 1e6.

## Schedules

A mission is written out as pieces of constant conditions, each with its own K and its own stress
(relaxed, DC, or AC at a period and duty). A stepped mission repeats its pattern until its total
time, and the last repetition is cut. A ramp into a step is cut into N equal pieces, each at its
midpoint voltage with the entered step's temperature and stress. The first repetition has no ramp
into its first step, and a switch between equal supplies has none. A CSV trace is one piece per
row.

The clock runs on from one AC piece to the next, through the pieces of a ramp and across steps and
trace rows, so a piece that starts partway into a cycle first finishes that cycle's stress and
relaxation. Each repetition starts its clock again with stress, and so does an AC piece after a
static one. A cycle count within 1e-9 of a whole number, or within the rounding of the piece's end
times (at most a quarter cycle), is taken as whole, so that no sliver of a pulse is left at the end
of a step. An AC piece holds at most 8e15 cycles, below 2^53, where a cycle count and the one below
it are still apart in a double, so a longer step (5 years at 100 MHz of toggling) is written as
several pieces that meet at whole cycles.

The orbit mission has 27,663 whole repetitions of its 95-minute pattern, so a shift is not summed
piece by piece. The repetition that holds the evaluation time and the two before it are added piece
by piece, and so is the first repetition. The others are one Euler-Maclaurin sum over the
repetition index, whose terms are the far-field pulse-train sums and their time derivatives. The
periodic sum agrees with the piece-by-piece sum of all 55,000 steps to 6.3e-9 relative at the
largest shift of each orbit mode (the same run), and `tests/engine.rs` holds it to 1e-6.

A piece seen after it ended is summed from the gap to its end, passed apart from the gap to its
start, and an AC piece places its pulses from its end. After 5 years a time rounds to 3e-8 s, and a
gap of a few nanoseconds taken as the difference of the two would be lost.

## Shift of a device in a mode

A pfet is stressed while its gate is low and an nfet while its gate is high. In a stack we take the
gate condition alone, which bounds the stress from above. In an AC mode the duty of a device is
the probability of its gate condition at the mode's signal probability. A mode whose clock is gated
or stopped, or whose activity is zero, is static: each device is then stressed for the whole mode or
relaxed, as the levels of the held variant say (`kdd_hvt__inv_1__held0` holds A low). A static mode
without held levels is an error.

The aged shift of a device for a mode is its largest value while the chip is in that mode during
the last pattern, which is the last pattern length before the end of the mission (the whole of a
trace). The instants that count are these:

- the instant the mode is entered from another mode, so a safe mode that follows the nominal mode starts from the nominal shift
- every cycle bottom of the mode's AC pieces, ramps included, where a piece that carries on from the same mode (at a repetition boundary, say) does not count its own start, because that can lie inside a stress pulse
- any time in the mode's static pieces

Within a piece the engine samples 64 log-spaced bottoms from each end and then runs a ternary
search between the neighbours of each of the four largest samples that are larger than their
neighbours. A ramp piece is one of many short slices, so each offers only its last bottom, and the
best of them is then searched with 8 samples from each end. A mode that never finishes a cycle in
the last pattern (a step shorter than its period, repeated on its own) is read at the starts and
ends of its pieces. Two brute-force tests that list every pulse of short missions
(`tests/engine_brute.rs` and `tests/engine_phase.rs`) find the same largest value and time.

The largest value is taken with an explicit test for NaN, and any shift that is not finite is an
error that names its step or trace line. The ramps are cut into twice as many pieces until the shift moves by less than 1e-4 of
itself, and the count is reported (`kilodaydrift bti shifts`). With the shipped 100 us ramps two
pieces already settle it, and a 30 s ramp in the orbit test needs 8. Where the largest shift lies
inside a ramp, the pieces converge only about as 1/N. The count stops at 1,024 with an error that
names the mode, and a case at n = 0.05 that stops there stands in `signoff/pending`
(`kdd:engine:ramp_settling`).

## Traces

A trace is a CSV file with a header line naming its columns in any order. Fields may be quoted, lines
may end in CRLF and the file may start with a byte-order mark, as spreadsheets save it. Each record
must sit on one line, so a quoted field that runs past the end of its line is an error, and so is a
carriage return inside a line (old Mac line ends), which would otherwise end a record early. Lines
that are blank or start with `#` are skipped, and `static` takes `true` or `false` in any case.

| column | meaning | required |
|---|---|---|
| `duration_s` | how long the row holds | yes |
| `vdd` | supply in volts | yes |
| `temp` | temperature in C | yes |
| `clock_hz` | clock | yes |
| `activity` | toggle fraction | yes |
| `signal_probability` | fraction of time an input is high (0.5 if absent) | no |
| `static` | `true` where the clock is gated (`false` if absent) | no |
| `mode` | the mission mode the row belongs to | in a mission |

A mission names its trace with `trace = "FILE"` in `[schedule]`, relative to the mission file, in
place of steps. Each row must name a mode of the mission and follow the same static rule as that
mode. The evaluation times are spread over the cores.

## Limits

Every number from a mission, a trace or a flag must be finite and lie inside its range below. The
ranges are written once, in the mission loader, and each error names the flag, or the file, the line
and the value as written. Where the engine's cost or precision grows with a value, the limit is a
count.

| value | range | reason |
|---|---|---|
| `vdd` | above 0, at most 2.4 V | the reach of the device tables |
| `temp` | -40 to 125 C | the specification's range |
| `clock_hz` | 0 to 10 GHz | a faster clock is a unit slip (50e12 for 50 MHz) |
| `activity`, `signal_probability`, `--duty` | 0 to 1 | fractions |
| `clock_hz` x `activity` of an AC mode or row | a finite period, 1/(clock_hz x activity) | the period of the AC stress |
| `ramp_seconds` | 0 or more, and shorter than the shortest step | a ramp ends inside its step |
| a step, `total_seconds`, a trace row, a trace's rows together, `--years` | above 0, at most 8e15 s | a time and the second after it stay apart in a double |
| cycles of the whole mission at the clock and activity of each scheduled AC mode (a trace: of each AC row) | at most 1.6e16 | two engine pieces of 8e15 cycles |
| repetitions of a pattern | at most 8e15 | a count and the one below it stay apart |
| steps of a pattern, rows of a trace | at most 10,000 | each is summed on its own |
| `--times` of `bti trace` | 2 to 10,000 | each time is a sum over the whole schedule |
| `--count` of `unseen` and `verify unseen` | 1 to 1,000 | each point is two transients per arc and corner |

The cycle limit holds 5 years at 1 GHz and 10% activity (1.5768e16), which `tests/engine_phase.rs`
checks against the closed form, and the limit itself (1.6e16) is checked the same way. Past it the
split pieces of a step meet at times that round by more than a cycle. A probe at 1.28e17 cycles
stopped in the splitter and one at 3.15e18 gave a NaN, so the loader refuses such a mission before
the sums start. The older repetitions are summed over the repetition index without visiting each
one, so a pattern repeated 8e15 times costs what the orbit's 27,663 repetitions cost. A loop that
still stepped over every repetition took 5 s at 7.9e8 repetitions and had not ended after 60 s at
1.6e14, and is
gone.

At the count limits a printout still ends in about half a minute: in a probe on 8 cores, 10,000
steps with a ramp took 28 s, and 10,000 trace rows at `--times 10000` took 26 s.

A mission shorter than its pattern is one cut repetition. Only a sliver after whole repetitions, below
1e-9 of the pattern, rounds away.

The parameter file keeps its own rules (0 < n < 1, a > 0, ea >= 0, gamma >= 0), and each error names
the file, the key's line and its value. A shift past the 350 mV that every cell can still switch with
is an error that names the mission, the mode and the parameter file, with each parameter and its
factor of K at the mode's supply and temperature, so `ea = 0` reads as a factor of 1. `bti trace`
refuses a printed shift past 350 mV in the same way, naming the time.

## Commands

| command | prints |
|---|---|
| `kilodaydrift bti cycles [--years Y] [--clock-hz F] [--activity A]` | the cycle count m, by default of the paper's case (7.884e15) |
| `kilodaydrift bti trace FILE [--duty D] [--held stressed\|relaxed] [--times N] [--out PREFIX]` | NBTI and PBTI shifts over a trace or a mission at `--duty` (0.5), with clock-gated rows held `stressed` (the default) or `relaxed`, at `--times` (400) times, as CSV and an SVG plot that both say the parameters are assumed |
| `kilodaydrift bti missions` | the shipped missions' shifts beside DC stress, and the AC to DC ratio at 200 MHz |
| `kilodaydrift bti bench` | timings of the sums on one core |
| `kilodaydrift bti shifts [--family F]` | each device's shift at every built aged corner, when it is reached, and the ramp count |

Each subcommand takes only its own flags, and `--help` lists them. An unknown flag, a flag of
another subcommand and a flag given twice are errors that name the flag.

The measured cost and the mission figures are in `runs/bti-engine/summary.md`.
