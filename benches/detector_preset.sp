* aitra detector preset with the divider held

.param vreg=1.42
.param vmid=1.42
.param period=20n
.param ramp=3n
.param locked=20
.param held=102
.param maxstep=200p
.param stop={(locked+held)*period}

.include header.spice
.include cells.spice

* SUPPLIES
VDD vdd 0 PWL(0 0 {ramp} {vdd})
VSS vss 0 0
VREG vreg 0 {vreg}
VPD pd 0 0
VPRESET preset 0 PWL(0 0 {ramp} {vdd})

* V_MID BUFFER
* A source behind 1 kohm and 10.8 pF stands in for the window block's V_mid buffer, whose output
* resistance is held under 1 kohm. With the whole window block the run took up to four times as long.
VMID vmidsource 0 {vmid}
RMID vmidsource vmid 1k
CMID vmid vss 10.8p

* REFERENCE
VREF refsource 0 PULSE(0 {vdd} 1n 200p 200p {period/2-200p} {period})
RREF refsource refin 50
XB1p refmid refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1n refmid refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2p ref refmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2n ref refmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwref ref vss 25f

* DIVIDED CLOCK
* In step with the reference for the locked cycles, then held low as in the band search.
VDIV divsource 0 PULSE(0 {vdd} 1n 200p 200p {period/2-200p} {period} {locked})
RDIV divsource divin 50
XV1p divmid divin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XV1n divmid divin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XV2p div divmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XV2n div divmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwdiv div vss 10f

* DETECTOR AND FILTER
* The detector's hold input stays low, so up stays high once the divided clock stops: the run holds
* the pump's preset gating to the worst case, which the divider's hold clears in the product.
XPFD vdd vss ref div vss up dn pfd
XCP vdd vss pd preset ref vreg up dn vp iwin chargepump
XSF vdd vss pd preset ref vmid vp vctrl sampfilt
Cwup up vss 5f
Cwdn dn vss 5f
Cwvp vp vss 5f
Cwvctrl vctrl vss 10f
Cwvmid vmid vss 10f
Cwiwin iwin vss 5f

* window comparator diode on iwin
XMwin iwin iwin vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* regulator and comparator inputs on vctrl
XMreg vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhi vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlo vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=trap klu
.tran 10p {stop} 0 {maxstep} uic
.control
set num_threads=1
set numdgt=12
run
wrdata detector_preset.txt v(ref) v(vmid) v(up) v(vctrl) v(xcp.source) v(xcp.drain) v(xcp.charge)
.endc
.end
