* aitra loop settling run on a behavioural ring
* Run from a folder that holds models.spice (the corner's models, the cells and model/vco_settling.sp)
* and ring_core.osdi, built by openvaf from model/ring_core.va.
.include models.spice

.param ramp=5n
.param ratio=16
.param fref=50e6
.param ref_start=20n
.param run_at=328.5n
.param div_first=333.5n
.param preset_release=337.5n
.param check_at=300n
.param step_at=1.2u
.param step_size=1n
.param offset_zero=0
.param offset_start=0
.param approach_at=1.6u
.param memory=0.54
.param ramp_at=1.6u
.param ramp_slope=0
.param ramp_length=1u
.param watch_at=1.6u
.param watch_side=0
.param held_stop=6.5
.param back_step=0
.param spur_stop=0
.param servo_start=10
.param hold_level=83m
.param share_cap=0.663p
.param stop=4.8u
.param tstep=100p
.param v_low=1.3
.param v_mid=1.4
.param v_high=1.5
.param f_low=700e6
.param f_mid=800e6
.param f_high=900e6
.param i_mid=1m
.param c_ring=1p

.func ramp_from(x) {x * u(x)}
.func bend_from(x) {0.5 * x * x * u(x)}

.csparam stop={stop}
.csparam tstep={tstep}
.csparam check_at={check_at}
.csparam held_stop={held_stop}
.csparam spur_stop={spur_stop}
.csparam vdd_level={vdd}

* SUPPLY
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vss vss 0 0

* REFERENCE
* Edges as in the whole loop, with the 1 ns step and no frequency ramp
.func ref_phase(t) {fref * (t - ref_start - step_size * u(t - step_at))}
Bsource source 0 V = time < ref_start ? 0 : 0.5 * vdd * (1 + tanh(35 * sin(2 * pi * ref_phase(time))))
Rsource source ref_in 50
* The source's edges set no breakpoints, and a 400 ps time step that strode across one moved the
* buffered reference edge by up to 20 ps in a single cycle at tt, which read as phase drift. The
* corners of this source hold the step to 50 ps over 0.3 ns either side of each source edge.
VREFGRID refgrid 0 PWL(
+ 0.00n 0 0.05n 0 0.10n 0 0.15n 0 0.20n 0 0.25n 0 0.30n 0 0.35n 0 0.40n 0
+ 0.45n 0 0.50n 0 0.55n 0 0.60n 0 10.00n 0 10.05n 0 10.10n 0 10.15n 0 10.20n 0
+ 10.25n 0 10.30n 0 10.35n 0 10.40n 0 10.45n 0 10.50n 0 10.55n 0 10.60n 0
+ 20n 0) td={ref_start - 3e-10} r=0
RREFGRID refgrid 0 1k

* PRESET CODES
Vpd pd 0 0
Vpreset preset 0 PWL(0 {vdd} {preset_release} {vdd} {preset_release + 100p} 0)
Vrun run 0 PWL(0 0 {run_at} 0 {run_at + 100p} 1)
* The divider's hold, released as the behavioural divider starts
Vhold hold 0 PWL(0 {vdd} {run_at} {vdd} {run_at + 100p} 0)

* RING OFFSET
* A fractional frequency offset of the behavioural ring. It starts at offset_zero, where the preset's
* vctrl = vmid is the ring's balance, and from approach_at follows the filter's approach to the
* start error (memory a cycle) to offset_start, so the ring keeps pace with vctrl and the loop stays
* at the start error. From ramp_at it moves at its slope (per second) for the ramp's length.
* Once the watched flag has held (fired), the ramp stops where it stands (frozen) and the offset
* steps back by back_step, so that the loop settles again a little inside the trip.
.func ramp_now(x) {ramp_slope*(ramp_from(x-ramp_at)-ramp_from(x-ramp_at-ramp_length))}
Boffset offset 0 V=offset_zero+(offset_start-offset_zero)*(1-exp(-ramp_from(time-approach_at)*fref*ln(1/memory)))
+ +(1-v(fired))*ramp_now(time)+v(fired)*(v(frozen)+back_step)
Bfrozen 0 frozen I=(1-v(fired))*1m*(ramp_now(time)-v(frozen))
Cfrozen frozen 0 1p
Rfrozen frozen 0 1T

* WINDOW HOLD
* From empty, w2 takes about 1.4 us to charge on its hold. A servo as in the detector transfer deck
* holds it where the reset 11 ns after each reference edge would move no charge, and keeps doing so
* to the end, so that w2 follows the window current as vreg moves.
* A brace expression goes into a B source as bare text, so each sum in one is put in parentheses.
Vw2hold w2hold 0 PULSE(0 1 {ref_start+11n} 100p 100p 300p {1/fref})
Bservoon servoon 0 V=u(time-({ref_start+servo_start/fref+10n}))*u(sin({pi*fref}*(time-({ref_start+servo_start/fref+5n}))))
Bw2 xwincomp.w2 0 I=v(w2hold)*(v(xwincomp.w2)-{hold_level}-v(held))*100m
Bservo 0 servosum I=v(w2hold)*v(servoon)*(v(xwincomp.w2)-{hold_level}-v(held))*100m
Cservo servosum 0 {share_cap}
Rservo servosum 0 1T
Bheld 0 held I=(v(servosum)-v(held))*(1-v(w2hold))*1m
Cheld held 0 1p
Rheld held 0 1T

* TRIP WATCH
* watch counts the reference periods for which the watched flag (1 hi, -1 lo, 0 none) has stayed
* high since watch_at, and the run stops once it passes held_stop, past the four held cycles.
Bwatch 0 watch I={fref*1p}*u(time-{watch_at})*u({max(watch_side,0)}*v(hi)+{max(-watch_side,0)}*v(lo)-{vdd/2})
+ -1m*v(watch)*(1-u(time-{watch_at})*u({max(watch_side,0)}*v(hi)+{max(-watch_side,0)}*v(lo)-{vdd/2}))
Cwatch watch 0 1p
Rwatch watch 0 1T
* fired latches within about 3 ns once watch passes held_stop, and after counts the reference
* periods since, for the stop of a deck that settles again inside the trip.
Bfired 0 fired I=1m*u(v(watch)-{held_stop})*(1-v(fired))
Cfired fired 0 1p
Rfired fired 0 1T
Bafter 0 after I={fref*1p}*v(fired)
Cafter after 0 1p
Rafter after 0 1T

* TRANSISTOR BLOCKS
Xrefbuf vdd vss pd ref_in ref ref_on refbuf
Xpfd vdd vss ref div hold up dn pfd
Xchargepump vdd vss pd preset ref vreg up dn vp iwin chargepump
Xsampfilt vdd vss pd preset ref vmid vp vctrl sampfilt
Xregulator vdd vss pd vctrl vreg pass_gate regulator
Xwincomp vdd vss pd ref vctrl vmid iwin hi lo wincomp
* The output buffer is left out: with the ring behavioural its input would sit idle, and with it the
* ss hi trip read 0.002 ns later and its spur 0.002 dB lower for 45% more CPU time.
Chi hi 0 5f
Clo lo 0 5f

* BEHAVIOURAL RING, LEVEL SHIFTER AND DIVIDER
* The divided edge is a B source on the excess phase rather than an XSPICE bridge, because an
* adc_bridge adds up to a time step of jitter against the 20 ps lock criterion.
Xvco vdd vss pass_gate vreg offset run excess vco_settling
.model ring_core_fit ring_core v_low={v_low} v_mid={v_mid} v_high={v_high} f_low={f_low} f_mid={f_mid}
+ f_high={f_high} i_mid={i_mid} c_ring={c_ring} ratio={ratio} f_ref={fref}
Bdivider div_source vss V = v(run) < 0.5 ? 0 : 0.5 * vdd * (1 + tanh(35 * sin(2 * pi * (fref * (time - div_first) + v(excess)))))
Rdivider div_source div 200

* WIRE ESTIMATES BETWEEN BLOCKS
Cw_ref ref vss 25f
Cw_div div vss 10f
Cw_up up vss 5f
Cw_dn dn vss 5f
Cw_vp vp vss 5f
Cw_vctrl vctrl vss 10f
Cw_vmid vmid vss 10f
Cw_iwin iwin vss 5f
Cw_ref_on ref_on vss 15f

* The default trtol let 400 ps steps stride across the reference and divided edges, which moved
* them by up to a step; trtol=1 holds them within a few picoseconds.
* KLU read the tt trips 0.008 and 0.000 ns from the default solver's for about three quarters of
* its CPU time.
* With plain trapezoidal steps the hi trip deck at tt stopped on a collapsed time step at a rising
* edge of the w2 servo's gate, and only for some presets. xmu=0.49 damps the trapezoidal rule's
* ringing a little, and the deck that had stopped then ran through with its trip 1.3 ps from gear's.
.options method=trap trtol=1 xmu=0.49 klu
.save v(ref) v(div) v(vctrl) v(vreg) v(vmid) v(vp) v(hi) v(lo) v(excess) i(vdd) v(xwincomp.w2) v(held)
+ v(xwincomp.na) v(xwincomp.np) v(xchargepump.source) v(watch) v(fired) v(after)
.control
pre_osdi ring_core.osdi
set num_threads=1
set numdgt=12
if spur_stop > 0
  stop when v(after) > $&spur_stop
else
  stop when v(watch) > $&held_stop
end
tran $&tstep $&stop 0 $&tstep uic

* START CHECK
* The window bias core's own nodes, so that no preset can hide a dead bias
let check_from = check_at - 40n
meas tran start_na avg v(xwincomp.na) from=$&check_from to=$&check_at
meas tran start_np avg v(xwincomp.np) from=$&check_from to=$&check_at
meas tran start_vreg avg v(vreg) from=$&check_from to=$&check_at
meas tran start_vctrl avg v(vctrl) from=$&check_from to=$&check_at
meas tran start_follower avg v(xchargepump.source) from=$&check_from to=$&check_at
let start_ok = (start_na gt 0.3) and (start_na lt 1.2) and (start_np gt 0.5) and (start_np lt vdd_level - 0.3)
let start_ok = start_ok and (abs(start_vreg - start_vctrl) lt 0.05)
let start_ok = start_ok and (start_follower gt 0.1) and (start_follower lt start_vreg)
print start_ok
if start_ok
  echo "start: biases and regulator running before the preset is released"
else
  echo "start failed: na $&start_na, np $&start_np, vreg $&start_vreg, follower $&start_follower"
end
let run_end = time[length(time) - 1]
print run_end

wrdata loop_settling.txt v(ref) v(div) v(vctrl) v(vreg) v(vmid) v(vp) v(hi) v(lo) v(excess) i(vdd) v(xwincomp.w2) v(held) v(xwincomp.na) v(xwincomp.np) v(fired)
.endc
.end
