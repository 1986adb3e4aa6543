# Golden case duty: one cycle of a clock whose period is 8e14 s (clock_hz x activity = 1.25e-15) at
# signal probability 0.8, so the pfet is stressed for the first 20% of the cycle and the nfet for
# the first 80%. The nominal mode is not scheduled; a mission names two or more modes.
name = "golden_duty"

[modes.nominal]
vdd = 1.80
temp = 125.0
clock_hz = 50e6
activity = 0.1

[modes.safe]
vdd = 1.30
temp = 125.0
clock_hz = 1e-14
activity = 0.125
signal_probability = 0.8

[schedule]
total_seconds = 8e14
ramp_seconds = 0.0

[[schedule.step]]
mode = "safe"
seconds = 8e14
