# Written by kilodaydrift paths write. 8 kdd_svt inv_1 at fanout 4, 1.80 V, held with its input low, the stressed pfets at 60 mV and nfets at 35 mV.
family = "kdd_svt"
label = "held with its input low, the stressed pfets at 60 mV and nfets at 35 mV"
supply = 1.80
temp = 85
input_slew_ps = 50
final_load_ff = 8.0

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 0, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 35, xmp0 = 0 }

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 0, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 35, xmp0 = 0 }

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 0, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 35, xmp0 = 0 }

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 0, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 0
dvt_mv = { xmn0 = 35, xmp0 = 0 }
