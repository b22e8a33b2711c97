.subckt vco_settling vdd vss gate vreg offset run excess

* PASS DEVICE AND DECOUPLING
* The devices of spice/vco.sp, so that the regulator loop and its pole are the design's own
XMP vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12
XCD vreg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
* Wiring of the drawn cell, as its extraction gives it (vreg 79 fF to vss with its n-wells, the
* gate 5.4 fF), and the gate's route from the regulator outside the cell (5 fF)
CWR vreg vss 79f
CWG gate vss 10.4f

* RING
* ring_core_fit is declared by the deck, from the ring bench's table at the run's corner
Nring vreg vss offset run excess ring_core_fit
.ends vco_settling
