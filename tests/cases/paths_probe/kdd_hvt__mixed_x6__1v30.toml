# Probe path, outside the committed chains: inv_1 and inv_4 in turn at uneven fanouts, a slow input,
# a heavy final load and shifts between the table's shift nodes.
family = "kdd_hvt"
label = "inv_1 and inv_4 in turn, fanouts 2, 3, 1, 2, 3, shifts off the table's nodes"
supply = 1.30
temp = 85
input_slew_ps = 300
final_load_ff = 40.0

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 23, xmp0 = 47 }

[[stage]]
cell = "inv_4"
fanout = 3
dvt_mv = { xmn0 = 8, xmn1 = 8, xmn2 = 8, xmn3 = 8, xmp0 = 12, xmp1 = 12, xmp2 = 12, xmp3 = 12 }

[[stage]]
cell = "inv_1"
fanout = 1
dvt_mv = { xmn0 = 71, xmp0 = 95 }

[[stage]]
cell = "inv_4"
fanout = 2
dvt_mv = { xmn0 = 110, xmn1 = 110, xmn2 = 110, xmn3 = 110, xmp0 = 140, xmp1 = 140, xmp2 = 140, xmp3 = 140 }

[[stage]]
cell = "inv_1"
fanout = 3
dvt_mv = { xmn0 = 0, xmp0 = 33 }

[[stage]]
cell = "inv_4"
fanout = 0
dvt_mv = { xmn0 = 17, xmn1 = 17, xmn2 = 17, xmn3 = 17, xmp0 = 0, xmp1 = 0, xmp2 = 0, xmp3 = 0 }
