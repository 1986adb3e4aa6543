# Golden case ea: a short DC stress at 25 C with the input held low. The safe mode is not scheduled;
# a mission names two or more modes.
name = "golden_ea"

[modes.nominal]
vdd = 1.80
temp = 25.0
clock_hz = 50e6
activity = 0.1
static = true

[modes.safe]
vdd = 1.30
temp = 25.0
clock_hz = 10e6
activity = 0.02

[schedule]
total_seconds = 170.0
ramp_seconds = 0.0

[[schedule.step]]
mode = "nominal"
seconds = 170.0
