# Probe path, outside the committed chains: inv_4 stages at fanout 6 into a 100 fF final load, with
# uneven shifts across the fingers of one stage.
family = "kdd_hvt"
label = "inv_4 at fanout 6, 100 fF final load, fingers aged unevenly"
supply = 1.30
temp = 85
input_slew_ps = 120
final_load_ff = 100.0

[[stage]]
cell = "inv_4"
fanout = 6
dvt_mv = { xmn0 = 0, xmn1 = 20, xmn2 = 40, xmn3 = 60, xmp0 = 90, xmp1 = 60, xmp2 = 30, xmp3 = 0 }

[[stage]]
cell = "inv_4"
fanout = 6
dvt_mv = { xmn0 = 35, xmn1 = 35, xmn2 = 35, xmn3 = 35, xmp0 = 0, xmp1 = 0, xmp2 = 0, xmp3 = 0 }

[[stage]]
cell = "inv_4"
fanout = 6
dvt_mv = { xmn0 = 0, xmn1 = 0, xmn2 = 0, xmn3 = 0, xmp0 = 60, xmp1 = 60, xmp2 = 60, xmp3 = 60 }

[[stage]]
cell = "inv_4"
fanout = 6
dvt_mv = { xmn0 = 150, xmn1 = 0, xmn2 = 150, xmn3 = 0, xmp0 = 0, xmp1 = 150, xmp2 = 0, xmp3 = 150 }

[[stage]]
cell = "inv_4"
fanout = 0
dvt_mv = { xmn0 = 5, xmn1 = 5, xmn2 = 5, xmn3 = 5, xmp0 = 5, xmp1 = 5, xmp2 = 5, xmp3 = 5 }
