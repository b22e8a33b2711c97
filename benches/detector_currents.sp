* aitra detector currents

.param vreg=1.42
.param vmid=1.42
.param period=20n
.param ramp=3n
.param settle=24
.param cycles=6
.param maxstep=200p
.param up_start={settle}
.param down_start={settle+cycles+2}
.param stop={(down_start+cycles+1)*period}

.include header.spice
.include cells.spice

* SUPPLIES
VDD vdd 0 PWL(0 0 {ramp} {vdd})
VSS vss 0 0
VREG vreg 0 {vreg}
VPD pd 0 0
VPRESET preset 0 0

* REFERENCE
VREF refsource 0 PULSE(0 {vdd} 1n 200p 200p {period/2-200p} {period})
RREF refsource refin 50
XB1p refmid refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1n refmid refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2p ref refmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2n ref refmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwref ref vss 10f

* PUMP DIRECTIONS
* Each direction is held on for whole cycles, through the detector's output stage.
VUP upsource 0 PULSE(0 {vdd} {1n+up_start*period} 50p 50p {cycles*period} 1)
VDN dnsource 0 PULSE(0 {vdd} {1n+down_start*period} 50p 50p {cycles*period} 1)
RUP upsource upin 50
RDN dnsource dnin 50
XU1p upmid upin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1n upmid upin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2p up upmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU2n up upmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1p dnmid dnin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1n dnmid dnin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2p dn dnmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2n dn dnmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PUMP INTO A HELD VP
VVP vp 0 {vmid}
XCP vdd vss pd preset ref vreg up dn vp iwin chargepump

* window comparator diode on iwin
VIWIN iwin iwinload 0
XMwin iwinload iwinload vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

.options method=trap klu
.tran 10p {stop} 0 {maxstep} uic
.control
set num_threads=1
set numdgt=12
run
wrdata detector_currents.txt i(VVP) i(VIWIN) v(ref) v(xcp.source) v(xcp.drain) v(xcp.charge)
.endc
.end
