.subckt vco vdd vss gate vreg band5 band4 band3 band2 band1 band0 ring

* PASS DEVICE
* Regulates to within 3 mV with 0.2 V across it at 1.71 V, 125 C and V_mid + 0.1 V. At -40 C that
* point leaves only 0.11 V, and vreg stops about 30 mV short of it.
XMP vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12

* RING DECOUPLING
* Kept small so that the supply pole stays well above the regulator's crossover
XCD vreg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1

* RING
XS1 vreg vss ring n1 band5 band4 band3 band2 band1 band0 vco_stage
XS2 vreg vss n1 n2 band5 band4 band3 band2 band1 band0 vco_stage
XS3 vreg vss n2 ring band5 band4 band3 band2 band1 band0 vco_stage

* DUMMY LOADS
* Copies of the level shifter and output buffer inputs that ring drives, one pair on each other stage
XDS1 vdd vreg vss n1 vco_shift_load
XDB1 vdd vreg vss n1 vco_buffer_load
XDS2 vdd vreg vss n2 vco_shift_load
XDB2 vdd vreg vss n2 vco_buffer_load

* The route from ring to the level shifter and output buffer is repeated on n1 and n2,
* so that the three stages stay equal.
CWT0 ring vss 8f ; wire estimate
CWT1 n1 vss 8f ; wire estimate
CWT2 n2 vss 8f ; wire estimate

* WIRE ESTIMATES
CWR vreg vss 20f
CWG gate vss 5f
CW5 band5 vss 12f
CW4 band4 vss 10f
CW3 band3 vss 8f
CW2 band2 vss 6f
CW1 band1 vss 5f
CW0 band0 vss 5f
.ends vco

.subckt vco_stage vreg vss in out band5 band4 band3 band2 band1 band0

* INVERTER
* Twice the NMOS minimum length against flicker noise
XN drive in vss vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.3 ad=1.914 as=1.914 pd=13.78 ps=13.78 m=1
XP drive in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=13.2 l=0.35 ad=3.828 as=3.828 pd=26.98 ps=26.98 m=1

* DELAY RESISTOR
* A fixed RC holds Kv near 1.1 /V in the slow bands in use at ss. Longer, it costs code 0 its margin at ss and 125 C.
XR drive out vss sky130_fd_pr__res_high_po w=1.25 l=1.7

* BANDS
XB0 vreg vss out band0 vco_cell m=1
XB1 vreg vss out band1 vco_cell m=2
XB2 vreg vss out band2 vco_cell m=4
XB3 vreg vss out band3 vco_cell m=8
XB4 vreg vss out band4 vco_cell m=16
XB5 vreg vss out band5 vco_cell m=32

* WIRE ESTIMATES
CWD drive vss 2f
CWO out vss 8f
.ends vco_stage

.subckt vco_cell vreg vss node bit
* Every weight is built of this cell, so the switch parasitics scale with the capacitor
XS node bit cap vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
* PMOS capacitor to vreg, inverted over the low part of the swing that the NMOS switch passes fully.
* LVT keeps the range nearly flat over temperature at ss. Wide and short, so that the inversion
* charge follows the ring's edges; a 0.42/1.0 capacitor added less range than a 0.42/0.7 one.
XC vreg cap vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5 ad=0.191 as=0.191 pd=1.9 ps=1.9 m=1

* WIRE ESTIMATES
CW cap vss 0.2f
.ends vco_cell

.subckt vco_shift_load vdd vreg vss node
XP dummy node vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=1
XN dummy node vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1

* WIRE ESTIMATES
CWN node vss 2f
CWD dummy vss 1f
.ends vco_shift_load

.subckt vco_buffer_load vdd vreg vss node
XN dummy node vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1 ; the output buffer's first vreg inverter
XP dummy node vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.43 l=0.35 ad=0.415 as=0.415 pd=3.44 ps=3.44 m=1

* WIRE ESTIMATES
CWN node vss 2f
CWD dummy vss 2f
.ends vco_buffer_load
