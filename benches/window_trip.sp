* aitra window comparator trip search

.param iwin=11.77u
.param nominal=22.2m
.param period=20n
.param ramp=3n
.param pdoff=40n
.param settle=16
.param servo_start=15
.param release=20
.param hold_level=83m
.param share_cap=0.663p
.param track=8
.param first_step=2m
.param step_decay=0.65
.param stair_step=0.1m
.param stair=10
.param hi_start={settle}
.param lo_start={settle+track+2*stair}
.param stop={(lo_start+track+2*stair)*period+18n}

.include header.spice
.include cells.spice

* SUPPLIES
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

* WINDOW CURRENT
* The pump's copy of Icp/4, off while pd is high as the pump's is.
IWIN vdda iwin PWL(0 0 {pdoff} 0 {pdoff+1n} {iwin})

* WINDOW HOLD START
* From empty, w2 settles with a time constant of about 12 cycles. Instead it is reset once a cycle
* at 11 ns, after the decision and while C_w is off it, and runs free in between. From servo_start,
* every other reset's charge moves the level to where that charge would be zero, since w2 shares
* out share_cap times its level a cycle. The reset after a move carries the step itself, so it is
* not counted. The level follows the window current as it settles.
* The reset pulses run to the end. An extra pulse source alone moves the settled w2 by about
* 0.4 mV at tt through the time steps, so the steps must not change at the release. The gate of
* every other reset is a B-source, since a pulse source would add breakpoints and time steps.
VHOLD hold 0 PULSE(0 1 11n 100p 100p 300p {period})
VHOLDON holdon 0 PWL(0 1 {release*period+12n} 1 {release*period+12.1n} 0)
* ngspice reads u(time-{...}) as 1 throughout, so the start goes in a parameter by name.
.param servo_from={servo_start*period}
BSERVOON servoon 0 V=u(time-servo_from-10n)*u(sin(pi/period*(time-servo_from-5n)))
BHOLD xwin.w2 0 I=v(hold)*v(holdon)*(v(xwin.w2)-{hold_level}-v(held))*100m
BSERVO 0 servosum I=v(hold)*v(holdon)*v(servoon)*(v(xwin.w2)-{hold_level}-v(held))*100m
CSERVO servosum 0 {share_cap}
RSERVO servosum 0 1T
BHELD 0 held I=(v(servosum)-v(held))*(1-v(hold))*1m
CHELD held 0 1p
RHELD held 0 1T

* TRIP TRACKER
* Each cycle, 13 ns after the rising reference edge, the tracker moves vctrl by a step against the
* decision just latched, so vctrl closes on the trip point. The steps shrink by step_decay a cycle.
* The lo tracker starts a cycle late, since its comparator decided at lo_start with vctrl still
* near the hi trip.
VGATE gate 0 PULSE(0 1 13n 100p 100p 800p {period})
VTRACKHI trackhi 0 PULSE(0 1 {hi_start*period+12n} 100p 100p {track*period-1n} 1)
VTRACKLO tracklo 0 PULSE(0 1 {(lo_start+1)*period+12n} 100p 100p {(track-1)*period-1n} 1)
BHI 0 acchi I={1n/900p*first_step}*v(gate)*v(trackhi)*exp({ln(step_decay)/period}*(time-{hi_start*period}))*(1-2*u(v(hi)-{vdd/2}))
BLO 0 acclo I={1n/900p*first_step}*v(gate)*v(tracklo)*exp({ln(step_decay)/period}*(time-{(lo_start+1)*period}))*(2*u(v(lo)-{vdd/2})-1)
CACCHI acchi 0 1n
CACCLO acclo 0 1n
RACCHI acchi 0 1G
RACCLO acclo 0 1G

* STAIRCASES
* Up then down through the tracked point for hi, down then up for lo, one stair_step a cycle.
VSTAIRUP stairup 0 PULSE(0 1 {(hi_start+track)*period+12n} 100p 100p {stair*period-1n} {(lo_start-hi_start)*period})
VSTAIRDN stairdn 0 PULSE(0 1 {(hi_start+track+stair)*period+12n} 100p 100p {stair*period-1n} {(lo_start-hi_start)*period})
BSTAIR 0 stairacc I={1n/900p*stair_step}*v(gate)*(v(stairup)-v(stairdn))
CSTAIR stairacc 0 1n
RSTAIR stairacc 0 1G
VSTAIRHI stairhi 0 PULSE(0 1 {(hi_start+track)*period+13n} 500p 500p {2*stair*period-500p} 1)
VSTAIRLO stairlo 0 PULSE(0 1 {(lo_start+track)*period+13n} 500p 500p {2*stair*period-500p} 1)
VLOPHASE lophase 0 PWL(0 0 {lo_start*period+13n} 0 {lo_start*period+13.5n} 1)

* CONTROL LINE
* vctrl sits on a capacitor of C_S's size and takes the level through 1 kohm from 11 ns, when the
* filter's slave phase would tie it to C_M, to 19.5 ns. From then until the next window it floats,
* so the charge that the comparators move outside the slave phase stays on it, as it does on the
* filter's line. The window runs past the slave phase because at ss the chains' auto-zero still
* draws on vctrl after 16.5 ns, and a line left floating then lagged the lo tracker out of reach.
BCTRL ctrlsource 0 V=v(vmid)+(1-v(lophase))*({nominal}+v(acchi))+v(lophase)*(v(acclo)-{nominal})+(v(stairhi)-v(stairlo))*(v(stairacc)-{stair*stair_step/2})
VSLAVE slave 0 PULSE(0 1 11n 100p 100p 8.4n {period})
BSLAVE ctrlsource vctrl I=v(slave)*(v(ctrlsource)-v(vctrl))/1k

* DECISION TIME STEPS
* The latches regenerate with a time constant of a few tens of picoseconds after the falling
* reference edge. A time step several times longer makes the implicit integration flip the sign of
* their differential, and a decision then came out against an input of 135 mV at ss, -40 C. The
* corners of this source are breakpoints that hold the step to 20 ps from 10.1 to 10.9 ns of every
* cycle from the one before the tracker starts: decisions read the same with 5 ps.
VFINE fine 0 PWL(
+ 0 0 10.1n 0 10.12n 0 10.14n 0 10.16n 0 10.18n 0 10.2n 0 10.22n 0 10.24n 0 10.26n 0 10.28n 0
+ 10.3n 0 10.32n 0 10.34n 0 10.36n 0 10.38n 0 10.4n 0 10.42n 0 10.44n 0 10.46n 0 10.48n 0 10.5n 0
+ 10.52n 0 10.54n 0 10.56n 0 10.58n 0 10.6n 0 10.62n 0 10.64n 0 10.66n 0 10.68n 0 10.7n 0 10.72n 0
+ 10.74n 0 10.76n 0 10.78n 0 10.8n 0 10.82n 0 10.84n 0 10.86n 0 10.88n 0 10.9n 0 20n 0
+ ) td={(settle-1)*period} r=0
RFINE fine 0 1k

XWIN vdd vss pd ref vctrl vmid iwin hi lo wincomp
CHI hi vss 5f
CLO lo vss 5f
* C_S comes after the comparators, so that a seed draws their mismatch as it did without it.
XCS vctrl vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
CCTRL vctrl vss 10f ; the filter's wire

.ic v(xwin.w2)={hold_level}
* The sparse solver stays here. Under KLU the time steps fell differently, which moved a trip by
* 0.02 mV and tripled w2's drift over the staircases at tt.
.options method=trap
.tran 100p {stop} 0 200p uic
.meas tran vmid_v avg v(vmid) from={(release-5)*period} to={release*period}
* Without the quit, batch mode runs the transient a second time after the control block.
.control
set num_threads=1
set numdgt=12
run
wrdata window_trip.txt v(vctrl) v(vmid) v(hi) v(lo) v(xwin.w2)
quit
.endc
.end
