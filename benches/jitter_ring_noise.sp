* aitra jitter: device noise into a ring node held at one point of the cycle
* By hand, models.spice holds the corner's model header and the netlists of the vco cell.
.include models.spice

.param vreg_v=1.45
.param b5=0
.param b4=1
.param b3=0
.param b2=0
.param b1=0
.param b0=0
.param v_ring=0.7
.param v_n1=0.7
.param v_n2=0.7

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0
VREG vreg 0 {vreg_v} ac 1
VB5 band5 0 {b5*vdd}
VB4 band4 0 {b4*vdd}
VB3 band3 0 {b3*vdd}
VB2 band2 0 {b2*vdd}
VB1 band1 0 {b1*vdd}
VB0 band0 0 {b0*vdd}

* RING HELD AT ONE POINT
* The three stage outputs are held by sources, so every stage is frozen at its bias of that
* instant. The current that the ring source takes is the node's short-circuit noise current.
XVCO vdd vss vdd vreg band5 band4 band3 band2 band1 band0 ring vco
XLOAD vdd vreg vss ring ring_load
VHR ring 0 {v_ring}
VH1 xvco.n1 0 {v_n1}
VH2 xvco.n2 0 {v_n2}
HSENSE isense 0 VHR 1

* KLU gives wrong .noise results here, so the sparse solver is named
.options method=trap sparse
.control
set num_threads=1
noise v(isense) VREG dec 10 1e4 1e9 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata jitter_ring_noise.dat all
.endc
.end
