# Probe path, outside the committed chains: a 16-stage kdd_lvt chain at fanout 2 with a fast input,
# almost no final load and shifts drawn from a fixed seed (20261220) between 0 and 150 mV.
family = "kdd_lvt"
label = "16 stages at fanout 2, fast input, shifts from a fixed seed"
supply = 1.30
temp = 85
input_slew_ps = 10
final_load_ff = 0.5

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 22, xmp0 = 137 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 24, xmp0 = 74 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 99, xmp0 = 142 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 75, xmp0 = 57 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 144, xmp0 = 90 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 3, xmp0 = 41 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 138, xmp0 = 6 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 78, xmp0 = 60 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 45, xmp0 = 121 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 140, xmp0 = 65 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 58, xmp0 = 43 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 124, xmp0 = 18 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 63, xmp0 = 31 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 140, xmp0 = 59 }

[[stage]]
cell = "inv_1"
fanout = 2
dvt_mv = { xmn0 = 58, xmp0 = 33 }

[[stage]]
cell = "inv_1"
fanout = 0
dvt_mv = { xmn0 = 6, xmp0 = 10 }
