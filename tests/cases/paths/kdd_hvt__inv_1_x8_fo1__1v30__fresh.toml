# Written by kilodaydrift paths write. 8 kdd_hvt inv_1 at fanout 1, 1.30 V, fresh.
family = "kdd_hvt"
label = "fresh"
supply = 1.30
temp = 85
input_slew_ps = 50
final_load_ff = 2.0

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 0, xmp0 = 0 }

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 0, xmp0 = 0 }

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 0, xmp0 = 0 }

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 0, xmp0 = 0 }

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 0, xmp0 = 0 }

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 0, xmp0 = 0 }

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 0, xmp0 = 0 }

[[stage]]
cell = "inv_1"
fanout = 0
dvt_mv = { xmn0 = 0, xmp0 = 0 }
