.subckt vco vdd vss gate vreg band5 band4 band3 band2 band1 band0 ring

* PASS DEVICE
* Regulates to within 3 mV with 0.2 V across it at 1.71 V, 125 C and V_mid + 0.1 V. At -40 C that
* point leaves only 0.11 V, and vreg stops about 30 mV short of it.
XMP vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12

* RING DECOUPLING
* Kept small so that the supply pole stays well above the regulator's crossover
XCD vreg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1

* BAND DRIVERS
* Each band bit reaches the switch gates of all three stages through a driver of its own. Behind
* the logic's 1 kOhm alone, bit 5's line (96 switch gates and 53 fF of wiring) rose over about
* 0.3 ns after bits 0 to 4 had fallen, and from code 31 to 32 the ring ran that long with neither
* set of capacitors fully on: the edges came 0.20 ns early at tt and 0.26 ns at ss.
XD5 vdd vss band5 switch5 vco_band_driver
XD4 vdd vss band4 switch4 vco_band_driver
XD3 vdd vss band3 switch3 vco_band_driver
XD2 vdd vss band2 switch2 vco_band_driver
XD1 vdd vss band1 switch1 vco_band_driver
XD0 vdd vss band0 switch0 vco_band_driver

* RING
XS1 vreg vss ring n1 switch5 switch4 switch3 switch2 switch1 switch0 vco_stage
XS2 vreg vss n1 n2 switch5 switch4 switch3 switch2 switch1 switch0 vco_stage
XS3 vreg vss n2 ring switch5 switch4 switch3 switch2 switch1 switch0 vco_stage

* DUMMY LOADS
* Copies of the level shifter and output buffer inputs that ring drives, one pair on each other stage
XDS1 vdd vreg vss n1 vco_shift_load
XDB1 vdd vreg vss n1 vco_buffer_load
XDS2 vdd vreg vss n2 vco_shift_load
XDB2 vdd vreg vss n2 vco_buffer_load

* n1 and n2 carry these copies inside the cell; the route from ring to the level shifter and the
* output buffer lies outside it, in aitra_pll.
.ends vco

.subckt vco_band_driver vdd vss band switch
* A bit turns off about 0.2 ns after another turns on (at tt), so that the capacitors that connect
* take part of their charge from those that leave. Equal edges left 0.14 ns of the hit at tt.
XN1 inverse band vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 m=1
XP1 inverse band vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1 ; weak, it sets that delay
XN2 switch inverse vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78 m=1 ; bit 5 carries about 125 fF
XP2 switch inverse vdd vdd sky130_fd_pr__pfet_01v8 w=13.2 l=0.15 ad=3.828 as=3.828 pd=26.98 ps=26.98 m=1
.ends vco_band_driver

.subckt vco_stage vreg vss in out band5 band4 band3 band2 band1 band0

* INVERTER
* Twice the NMOS minimum length against flicker noise
XN drive in vss vss sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.3 ad=1.914 as=1.914 pd=13.78 ps=13.78 m=1
XP drive in vreg vreg sky130_fd_pr__pfet_01v8_lvt w=13.2 l=0.35 ad=3.828 as=3.828 pd=26.98 ps=26.98 m=1

* DELAY RESISTOR
* A fixed RC holds Kv near 1.1 /V in the slow bands in use at ss. On the extracted ring 1.7 long
* left code 0 at 765 MHz at ss and 125 C against 824; 0.85 gives about 840.
XR drive out vss sky130_fd_pr__res_high_po w=1.25 l=0.85

* BANDS
* Weight k is 2^k unit switches (0.42/0.15) on 2^k unit capacitors, drawn as fingers that share
* one capacitor node, a switch pair under each two capacitors, so the switch and wiring
* parasitics scale with the capacitor.
* PMOS capacitor to vreg, inverted over the low part of the swing that the NMOS switch passes fully.
* LVT keeps the range nearly flat over temperature at ss. Wide and short, so that the inversion
* charge follows the ring's edges; a 0.42/1.0 capacitor added less range than a 0.42/0.7 one.
* 0.76 wide gave the plan's band range of 2.15 at ss and -40 C on the extracted ring, but before
* the band drivers the switch from code 31 to 32 then hit the phase by 0.30 ns at ss, and the
* static error at the lo trip missed 1.8 ns. At 0.66 the hit was 0.26 ns and the range 2.04, with
* code 0 at V_mid still over 824 MHz at ss and 125 C and code 63 under 582 MHz at ff and -40 C.
* Weight 0's switch stands alone, with a whole diffusion end on its capacitor node where a pair
* shares one: about 9% of a unit more. Its capacitor is 0.60 wide to take that back, which
* evens the steps (at 0.66 wide everywhere the steps that turn weight 0 on were 1.2 times
* the others).
XS0 out band0 cap0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
XC0 vreg cap0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1
XS1 out band1 cap1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XC1 vreg cap1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5 ad=0.191 as=0.191 pd=1.9 ps=1.9 m=2
XS2 out band2 cap2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XC2 vreg cap2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5 ad=0.191 as=0.191 pd=1.9 ps=1.9 m=4
XS3 out band3 cap3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
XC3 vreg cap3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5 ad=0.191 as=0.191 pd=1.9 ps=1.9 m=8
XS4 out band4 cap4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XC4 vreg cap4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5 ad=0.191 as=0.191 pd=1.9 ps=1.9 m=16
XS5 out band5 cap5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32
XC5 vreg cap5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.66 l=0.5 ad=0.191 as=0.191 pd=1.9 ps=1.9 m=32
.ends vco_stage

.subckt vco_shift_load vdd vreg vss node
XP dummy node vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=1
XN dummy node vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1

.ends vco_shift_load

.subckt vco_buffer_load vdd vreg vss node
XN dummy node vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1 ; the output buffer's first vreg inverter
XP dummy node vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.43 l=0.35 ad=0.415 as=0.415 pd=3.44 ps=3.44 m=1

.ends vco_buffer_load
