* aitra detector transfer

.param vreg=1.42
.param period=20n
.param ramp=3n
.param overlap=0.2n
.param edge={1n+0.2n}
.param settle=24
.param cycles=6
.param maxstep=50p
.param servo_start=13
.param release=20
.param hold_level=83m
.param share_cap=0.663p
.param e0=0
.param e1=-2n
.param e2=-1n
.param e3=0
.param e4=1n
.param e5=2n
.param stop={(settle+5*cycles+1)*period}

.include header.spice
.include cells.spice

* SUPPLIES
VDD vdd 0 PWL(0 0 {ramp} {vdd})
VSS vss 0 0
VREG vreg 0 {vreg}
VPD pd 0 0
VPRESET preset 0 PWL(0 {vdd} {1n+2*period+15n-50p} {vdd} {1n+2*period+15n} 0)

* REFERENCE
VREF refsource 0 PULSE(0 {vdd} 1n 200p 200p {period/2-200p} {period})
RREF refsource refin 50
XB1p refmid refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1n refmid refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2p ref refmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2n ref refmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwref ref vss 10f

* DETECTOR PULSES
* One source a segment of constant time error, stacked in series. Up opens at the reference
* edge and down at the edge plus the error, and both close together after the overlap.
VUP0 up0 0 PULSE(0 {vdd} {edge+0*period-25p} 50p 50p {max(e0,0)+overlap-50p} {period} {settle})
VUP1 up1 up0 PULSE(0 {vdd} {edge+(settle+0*cycles)*period-25p} 50p 50p {max(e1,0)+overlap-50p} {period} {cycles})
VUP2 up2 up1 PULSE(0 {vdd} {edge+(settle+1*cycles)*period-25p} 50p 50p {max(e2,0)+overlap-50p} {period} {cycles})
VUP3 up3 up2 PULSE(0 {vdd} {edge+(settle+2*cycles)*period-25p} 50p 50p {max(e3,0)+overlap-50p} {period} {cycles})
VUP4 up4 up3 PULSE(0 {vdd} {edge+(settle+3*cycles)*period-25p} 50p 50p {max(e4,0)+overlap-50p} {period} {cycles})
VUP5 upsource up4 PULSE(0 {vdd} {edge+(settle+4*cycles)*period-25p} 50p 50p {max(e5,0)+overlap-50p} {period} {cycles})
VDN0 dn0 0 PULSE(0 {vdd} {edge+0*period+e0-25p} 50p 50p {max(-e0,0)+overlap-50p} {period} {settle})
VDN1 dn1 dn0 PULSE(0 {vdd} {edge+(settle+0*cycles)*period+e1-25p} 50p 50p {max(-e1,0)+overlap-50p} {period} {cycles})
VDN2 dn2 dn1 PULSE(0 {vdd} {edge+(settle+1*cycles)*period+e2-25p} 50p 50p {max(-e2,0)+overlap-50p} {period} {cycles})
VDN3 dn3 dn2 PULSE(0 {vdd} {edge+(settle+2*cycles)*period+e3-25p} 50p 50p {max(-e3,0)+overlap-50p} {period} {cycles})
VDN4 dn4 dn3 PULSE(0 {vdd} {edge+(settle+3*cycles)*period+e4-25p} 50p 50p {max(-e4,0)+overlap-50p} {period} {cycles})
VDN5 dnsource dn4 PULSE(0 {vdd} {edge+(settle+4*cycles)*period+e5-25p} 50p 50p {max(-e5,0)+overlap-50p} {period} {cycles})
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

* PUMP AND FILTER
XCP vdd vss pd preset ref vreg up dn vp iwin chargepump
XSF vdd vss pd preset ref vmid vp vctrl sampfilt

* WINDOW COMPARATORS
* The window block makes vmid, takes the pump's window current and loads vctrl, as in the loop.
XWIN vdd vss pd ref vctrl vmid iwin hi lo wincomp
CHI hi vss 5f
CLO lo vss 5f
Cwvctrl vctrl vss 10f
Cwvmid vmid vss 10f
Cwiwin iwin vss 5f

* WINDOW HOLD START
* w2 charges from empty over about 13 cycles once the window current is up, and the comparators'
* kick on vctrl follows it. A servo as in the window trip deck holds w2 where the reset at 11 ns
* would move no charge, then lets it go before the first error segment.
VHOLD hold 0 PULSE(0 1 {1n+11n} 100p 100p 300p {period})
VHOLDON holdon 0 PWL(0 1 {1n+release*period+12n} 1 {1n+release*period+12.1n} 0)
* ngspice reads u(time-{...}) as 1 throughout, so the start goes in a parameter by name.
.param servo_from={1n+servo_start*period}
BSERVOON servoon 0 V=u(time-servo_from-10n)*u(sin(pi/period*(time-servo_from-5n)))
BHOLD xwin.w2 0 I=v(hold)*v(holdon)*(v(xwin.w2)-{hold_level}-v(held))*100m
BSERVO 0 servosum I=v(hold)*v(holdon)*v(servoon)*(v(xwin.w2)-{hold_level}-v(held))*100m
CSERVO servosum 0 {share_cap}
RSERVO servosum 0 1T
BHELD 0 held I=(v(servosum)-v(held))*(1-v(hold))*1m
CHELD held 0 1p
RHELD held 0 1T

* regulator input on vctrl
XMreg vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.options method=trap klu
.tran 10p {stop} 0 {maxstep} uic
.control
set num_threads=1
set numdgt=12
run
wrdata detector_transfer.txt v(ref) v(vctrl) v(xsf.masteron) v(xsf.reseton) v(up) v(dn) v(xcp.source) v(xcp.drain) v(xcp.charge) v(vmid) v(xwin.w2) v(xwin.na)
.endc
.end
