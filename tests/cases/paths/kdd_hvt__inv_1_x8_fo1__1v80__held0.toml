# Written by kilodaydrift paths write. 8 kdd_hvt inv_1 at fanout 1, 1.80 V, held with its input low, the stressed pfets at 60 mV and nfets at 35 mV.
family = "kdd_hvt"
label = "held with its input low, the stressed pfets at 60 mV and nfets at 35 mV"
supply = 1.80
temp = 85
input_slew_ps = 50
final_load_ff = 2.0

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 0, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 35, xmp0 = 0 }

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 0, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 35, xmp0 = 0 }

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 0, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 35, xmp0 = 0 }

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 0, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 0
dvt_mv = { xmn0 = 35, xmp0 = 0 }
