# Golden case hold_then_safe: the input held low with the clock gated, then two cycles of a 1e4 s
# clock in safe mode, which starts from the shifts that the held state left.
name = "golden_hold_then_safe"

[modes.nominal]
vdd = 1.80
temp = 125.0
clock_hz = 50e6
activity = 0.1
static = true

[modes.safe]
vdd = 1.30
temp = 125.0
clock_hz = 1e-4
activity = 1.0
signal_probability = 0.5

[schedule]
total_seconds = 40000.0
ramp_seconds = 0.0

[[schedule.step]]
mode = "nominal"
seconds = 20000.0

[[schedule.step]]
mode = "safe"
seconds = 20000.0
