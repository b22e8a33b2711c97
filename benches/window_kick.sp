* aitra window comparator kick on the control line

.param iwin=11.77u
.param period=20n
.param ramp=3n
.param pdoff=40n
.param release=10
.param stop=2.001u

.include header.spice
.include cells.spice

* SUPPLIES
VDD vdd 0 PWL(0 0 {ramp} {vdd})
VDDA vdda 0 PWL(0 0 {ramp} {vdd})
VSS vss 0 0
VPD pd 0 PWL(0 {vdd} {pdoff} {vdd} {pdoff+200p} 0)
VPRESET preset 0 PWL(0 {vdd} {release*period+15n} {vdd} {release*period+15.2n} 0)

* REFERENCE
VREF refsource 0 PULSE(0 {vdd} 0 200p 200p {period/2-200p} {period})
RREF refsource refin 50
XB1p refmid refin vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1n refmid refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2p ref refmid vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2n ref refmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WINDOW CURRENT
IWIN vdda iwin PWL(0 0 {pdoff} 0 {pdoff+1n} {iwin})

* FILTERS
* The preset starts both control lines at vmid. With no pump, the filter holds its line at vmid
* plus its own offset and whatever the comparators leave on it. The second filter carries a
* capacitor in place of the comparators, so the difference of the two lines is their share.
XSF vdd vss pd preset ref vmid vp vctrl sampfilt
VSENSE vctrl vcomp 0
XWIN vdd vss pd ref vcomp vmid iwin hi lo wincomp
CHI hi vss 5f
CLO lo vss 5f
XSFREF vdd vss pd preset ref vmid vpref vctrlref sampfilt
CLOAD vctrlref vss 20f ; the comparators' mean load on vctrl

.options method=trap
.tran 100p {stop} 0 200p uic
.control
set num_threads=1
set numdgt=12
run
wrdata window_kick.txt v(vctrl) v(vctrlref) v(vmid) v(xwin.w2) i(VSENSE)
quit
.endc
.end
