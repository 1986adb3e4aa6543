# Golden case schedule: 1.5 cycles of a 2e5 s clock at 1.60 V, then 1.5 cycles at 1.30 V, which start
# halfway through a cycle because the clock runs on, then a step with the clock gated and the input
# held high, twice.
name = "golden_schedule"

[modes.fast]
vdd = 1.60
temp = 125.0
clock_hz = 5e-6
activity = 1.0
signal_probability = 0.5

[modes.safe]
vdd = 1.30
temp = 125.0
clock_hz = 5e-6
activity = 1.0
signal_probability = 0.5

[modes.parked]
vdd = 1.80
temp = 125.0
clock_hz = 5e-6
activity = 1.0
static = true

[schedule]
total_seconds = 1.6e6
ramp_seconds = 0.0

[[schedule.step]]
mode = "fast"
seconds = 3e5

[[schedule.step]]
mode = "safe"
seconds = 3e5

[[schedule.step]]
mode = "parked"
seconds = 2e5
