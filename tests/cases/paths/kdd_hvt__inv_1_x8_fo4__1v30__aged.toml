# Written by kilodaydrift paths write. 8 kdd_hvt inv_1 at fanout 4, 1.30 V, every pfet at 60 mV and every nfet at 35 mV.
family = "kdd_hvt"
label = "every pfet at 60 mV and every nfet at 35 mV"
supply = 1.30
temp = 85
input_slew_ps = 50
final_load_ff = 8.0

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 35, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 35, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 35, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 35, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 35, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 35, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 4
dvt_mv = { xmn0 = 35, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 0
dvt_mv = { xmn0 = 35, xmp0 = 60 }
