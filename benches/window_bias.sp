* aitra window comparator bias and power-down current

.param iwin=11.77u
.param period=20n
.param ramp=3n
.param pdoff=600n
.param stop=1.1u

.include header.spice
.include cells.spice

* SUPPLIES
* The reference buffer and the window current have their own supply, so VDD carries wincomp alone.
VDD vdd 0 PWL(0 0 {ramp} {vdd})
VDDA vdda 0 PWL(0 0 {ramp} {vdd})
VSS vss 0 0
VPD pd 0 PWL(0 {vdd} {pdoff} {vdd} {pdoff+200p} 0)

* REFERENCE
VREF refsource 0 PULSE(0 {vdd} 0 200p 200p {period/2-200p} {period})
RREF refsource refin 50
XB1p refmid refin vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1n refmid refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2p ref refmid vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2n ref refmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

IWIN vdda iwin PWL(0 0 {pdoff} 0 {pdoff+1n} {iwin})
VCTRL vctrl 0 PWL(0 0 {ramp} 1.4)
XWIN vdd vss pd ref vctrl vmid iwin hi lo wincomp
CHI hi vss 5f
CLO lo vss 5f

* vmid settles within 300 ns of pd falling, so the halves of the window read after that must agree.
.options method=trap klu
.tran 100p {stop} 0 200p uic
.meas tran pd_current avg i(VDD) from={pdoff-300n} to={pdoff-20n}
.meas tran vmid_v avg v(vmid) from={stop-200n} to={stop}
.meas tran vmid_pp pp v(vmid) from={stop-200n} to={stop}
.meas tran vmid_first avg v(vmid) from={stop-200n} to={stop-100n}
.meas tran vmid_second avg v(vmid) from={stop-100n} to={stop}
.control
set num_threads=1
run
* batch mode runs the transient a second time for the .meas lines unless the control section quits
quit
.endc
.end
