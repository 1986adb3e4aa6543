* Gate-source wrappers around the sky130_fd_pr devices. A BTI shift of dvt volts is a source in
* series with the gate, and this file is the only place where its sign is set. For an nfet the
* internal gate sits dvt below the driven gate, which raises the threshold by dvt. For a pfet it
* sits dvt above, so the magnitude of the threshold grows by dvt.

.subckt kdd_nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0 dvt=0
vshift g gi dc {dvt}
xm d gi s b sky130_fd_pr__nfet_01v8 w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
.ends

.subckt kdd_nfet_01v8_lvt d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0 dvt=0
vshift g gi dc {dvt}
xm d gi s b sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
.ends

.subckt kdd_pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0 dvt=0
vshift gi g dc {dvt}
xm d gi s b sky130_fd_pr__pfet_01v8 w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
.ends

.subckt kdd_pfet_01v8_lvt d g s b w=1 l=0.35 ad=0 as=0 pd=0 ps=0 dvt=0
vshift gi g dc {dvt}
xm d gi s b sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
.ends

.subckt kdd_pfet_01v8_hvt d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0 dvt=0
vshift gi g dc {dvt}
xm d gi s b sky130_fd_pr__pfet_01v8_hvt w={w} l={l} ad={ad} as={as} pd={pd} ps={ps}
.ends
