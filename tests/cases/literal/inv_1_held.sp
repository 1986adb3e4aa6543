* Literal kdd_hvt inv_1: kit devices instantiated directly, each gate shift written as a source
* Written by hand for the second-simulation test; the pfet carries 59.925 mV, the nfet none.
.param ramp_rise=1.443383e-10 ramp_fall=1.443383e-10 cload=8.66025e-15
xmn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
vpshift gp a dc 0.059925
xmp y gp vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsup vpwr 0 1.8
va a 0 pwl(0 0 10p 0 '10p+ramp_rise' 1.8 3n 1.8 '3n+ramp_fall' 0)
cl y 0 {cload}
.control
tran 0.05p 6n
meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.endc
.end
