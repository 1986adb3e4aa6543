# The golden aged-delay cases. Each runs a short mission profile of this folder on kdd_hvt inv_1,
# and `kilodaydrift verify golden` compares the tool's own path on it with the case's reference deck
# (NAME.sp), which `kilodaydrift golden write` generates with the pulse-by-pulse routine. A case whose
# mission has a static mode names the held variant as its cell (kdd_hvt__inv_1__held0 holds A low).
#
# Each case holds its pfet shift inside pfet_mv, and no planted fault may take any device past the
# 0.35 V that every cell still switches with, which the routine checks before it writes a deck. With
# Ea read in meV a shift grows 18.4 times (NBTI) at 125 C and 48.8 times at 25 C, so every case but
# the activation-energy case runs at 125 C.

[[case]]
name = "sign"
about = "DC stress with the input held low for 42,000 s at 1.80 V and 125 C; only the pfet is stressed, by about 16 mV"
cell = "kdd_hvt__inv_1__held0"
mission = "sign.toml"
mode = "nominal"
pfet_mv = [15.0, 20.0]
slew_ps = 40.0
load_ff = 6.0

[[case]]
name = "recovery"
about = "two AC cycles of 2e8 s at duty 0.5, 1.80 V and 125 C; the pfet shifts by about 17 mV, and by 11 times that if the recovery term were dropped"
cell = "kdd_hvt__inv_1"
mission = "recovery.toml"
mode = "nominal"
pfet_mv = [15.0, 25.0]
slew_ps = 100.0
load_ff = 12.0

[[case]]
name = "duty"
about = "one AC cycle of 8e14 s with the input high 80% of the time at 1.30 V and 125 C, so the pfet is stressed at duty 0.2 and shifts by about 10.8 mV"
cell = "kdd_hvt__inv_1"
mission = "duty.toml"
mode = "safe"
pfet_mv = [10.0, 25.0]
slew_ps = 150.0
load_ff = 8.0

[[case]]
name = "ea"
about = "DC stress with the input held low for 170 s at 1.80 V and 25 C; the pfet shifts by about 2 mV"
cell = "kdd_hvt__inv_1__held0"
mission = "ea.toml"
mode = "nominal"
pfet_mv = [1.5, 2.5]
slew_ps = 60.0
load_ff = 4.0

[[case]]
name = "schedule"
about = "two repetitions of 1.5 AC cycles at 1.60 V, 1.5 AC cycles at 1.30 V and a step held high at 1.80 V, all at 125 C, read in the 1.30 V mode, whose steps start halfway through a cycle"
cell = "kdd_hvt__inv_1__held1"
mission = "schedule.toml"
mode = "safe"
pfet_mv = [8.0, 15.0]
slew_ps = 120.0
load_ff = 10.0

[[case]]
name = "hold_then_safe"
about = "the input held low for 20,000 s at 1.80 V and 125 C, then two AC cycles at 1.30 V, read in the 1.30 V mode, which starts from the held state's shifts"
cell = "kdd_hvt__inv_1__held0"
mission = "hold_then_safe.toml"
mode = "safe"
pfet_mv = [10.0, 20.0]
slew_ps = 80.0
load_ff = 5.0
