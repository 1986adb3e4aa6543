# Golden case recovery: two cycles of a clock whose period is 2e8 s (clock_hz x activity = 5e-9),
# at signal probability 0.5, so each device is stressed for the first half of each cycle. The safe
# mode is not scheduled; a mission names two or more modes.
name = "golden_recovery"

[modes.nominal]
vdd = 1.80
temp = 125.0
clock_hz = 5e-9
activity = 1.0
signal_probability = 0.5

[modes.safe]
vdd = 1.30
temp = 125.0
clock_hz = 10e6
activity = 0.02

[schedule]
total_seconds = 4e8
ramp_seconds = 0.0

[[schedule.step]]
mode = "nominal"
seconds = 4e8
