* aitra detector power-down

.param vreg=1.42
.param vmid=1.42
.param period=20n
.param ramp=3n
.param stop={10*period}

.include header.spice
.include cells.spice

* SUPPLIES
* The blocks draw from their own supply, so the reference buffer's current is left out.
VDD vdd 0 PWL(0 0 {ramp} {vdd})
VDDBLOCKS vddblocks 0 PWL(0 0 {ramp} {vdd})
VSS vss 0 0
VREG vreg 0 {vreg}
VMID vmid 0 {vmid}
VPD pd 0 PWL(0 0 {ramp} {vdd})
VPRESET preset 0 0
VUP up 0 0
VDN dn 0 0

* REFERENCE
VREF refsource 0 PULSE(0 {vdd} 1n 200p 200p {period/2-200p} {period})
RREF refsource refin 50
XB1p refmid refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1n refmid refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2p ref refmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2n ref refmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwref ref vss 10f

* BLOCKS IN POWER-DOWN
XCP vddblocks vss pd preset ref vreg up dn vp iwin chargepump
XSF vddblocks vss pd preset ref vmid vp vctrl sampfilt
XMwin iwin iwin vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMreg vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.options method=trap klu
.tran 10p {stop} 0 50p uic
.control
set num_threads=1
set numdgt=12
run
wrdata detector_powerdown.txt i(VDDBLOCKS)
.endc
.end
