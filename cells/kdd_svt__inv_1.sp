* Inverter, Y = !A
.subckt kdd_svt__inv_1 A VGND VNB VPB VPWR Y
xmn0 Y A VGND VNB kdd_nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 dvt=0
xmp0 Y A VPWR VPB kdd_pfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 dvt=0
.ends
