# Golden case sign: 42,000 s of DC stress with the input held low (the hold mission's nominal mode at
# 125 C). The safe mode is not scheduled; a mission names two or more modes.
name = "golden_sign"

[modes.nominal]
vdd = 1.80
temp = 125.0
clock_hz = 50e6
activity = 0.1
static = true

[modes.safe]
vdd = 1.30
temp = 125.0
clock_hz = 10e6
activity = 0.02

[schedule]
total_seconds = 42000.0
ramp_seconds = 0.0

[[schedule.step]]
mode = "nominal"
seconds = 42000.0
