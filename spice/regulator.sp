.subckt regulator vdd vss pd vctrl vreg gate

* BIAS
* A long PMOS from vdd sets the reference current without a large resistor
XBP nbias pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
XBN nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XBK nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1

* OTA
XT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
* The pair's flicker noise on vreg led the jitter estimate, so it has four times the gate area of
* the first cut at the same W/L, which keeps its gm and the loop's bandwidth.
XI1 mirror vreg tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XI2 gate vctrl tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
* LVT loads at the pass device's current density, so the output rests near the mirror voltage
XL1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 ad=0.363 as=0.363 pd=3.08 ps=3.08 m=1
XL2 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 ad=0.363 as=0.363 pd=3.08 ps=3.08 m=1

* COMPENSATION
* The pass gate is the dominant pole, tied to vdd so that the gate follows supply ripple
XCC vdd gate sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=1

* POWER DOWN
XPI pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1
XNI pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
XPU gate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* Sinks the pass device's leakage in power-down, 35 uA at ff and 125 C, with 8 mV left on vreg.
* Without it vreg floats near 0.4 V, where the ring and the vdd gates it feeds half conduct.
* Off, it leaks under 1 nA at ff and 125 C, a few millionths of the ring's current.
XPD vreg pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* WIRE ESTIMATES
CWB nbias vss 3f
CWT tail vss 2f
CWM mirror vss 3f
CWG gate vss 5f
CWP pdb vss 2f
.ends regulator
