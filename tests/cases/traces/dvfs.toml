# The engine's trace case: its schedule is the rows of dvfs.csv.
name = "dvfs"

[modes.nominal]
vdd = 1.80
temp = 85.0
clock_hz = 1.0
activity = 1.0

[modes.parked]
vdd = 1.80
temp = 85.0
clock_hz = 0.0
activity = 1.0
static = true

[modes.safe]
vdd = 1.30
temp = 85.0
clock_hz = 0.2
activity = 1.0

[schedule]
trace = "dvfs.csv"
