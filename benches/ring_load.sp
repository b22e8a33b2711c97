* The ring's load for benches that leave out the level shifter and the output buffer: their
* input devices, as the vco's own dummies on n1 and n2 copy them (spice/vco.sp), and the route
* from ring to them, the estimate that aitra_pll carries.
.subckt ring_load vdd vreg vss ring
XSP shift_in ring vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=1
XSN shift_in ring vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1
XBN buffer_in ring vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1
XBP buffer_in ring vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.43 l=0.35 ad=0.415 as=0.415 pd=3.44 ps=3.44 m=1
CROUTE ring vss 8f
.ends ring_load
