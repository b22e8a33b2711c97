.subckt levelshift vdd vss vreg ring div_in

* RING-SUPPLY STAGE
* Powered from vreg so that its trip point follows the ring's own, which keeps the duty cycle.
XM1p a ring vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=1 $ lvt like the ring
XM1n a ring vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1

* SUPPLY CROSSING
XM2p b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ standard vt, off with its gate at vreg
XM2n b a vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ equal widths put the trip point near vreg/2

* OUTPUT
XM3p c b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XM3n c b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XM4p div_in c vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XM4n div_in c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* WIRE ESTIMATES
Cw1 ring vss 2f $ tap on the ring node
Cw2 a vss 1f
Cw3 b vss 1f
Cw4 c vss 1f
Cw5 div_in vss 4f $ route to the divider
.ends levelshift
