* An inverter whose output never leaves VPWR, for the never-triggered measurement test
.subckt kdd_hvt__inv_1 A VGND VNB VPB VPWR Y
rpull Y VPWR 1k
rgate A VGND 1meg
rleak VPWR VGND 1meg
.ends
