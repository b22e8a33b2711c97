* aitra whole transistor loop
* Run from a folder that holds models.spice (the corner's models, the cells and spice/aitra_pll.sp).
.include models.spice

.param ramp=5n
.param band=40
.param ratio=16
.param fref=50e6
.param ref_start=20n
.param hold_release=320.5n
.param preset_release=337.5n
.param check_at=300n
.param step_at=1.2u
.param step_size=1n
.param servo_start=10
.param release_at=700n
.param hold_level=83m
.param share_cap=0.663p
.param stop=3.4u
.param tstep=25p

.func bit(x, k) {floor(x / 2**k) - 2 * floor(x / 2**(k + 1))}

.csparam stop={stop}
.csparam tstep={tstep}
.csparam check_at={check_at}
.csparam preset_release={preset_release}
.csparam vdd_level={vdd}

* SUPPLY
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vss vss 0 0

* REFERENCE
* The phase is written in closed form, with the step late by step_size from step_at. The tanh gives
* 10 to 90% edges of about 200 ps.
.func ref_phase(t) {fref * (t - ref_start - step_size * u(t - step_at))}
Bsource source 0 V = time < ref_start ? 0 : 0.5 * vdd * (1 + tanh(35 * sin(2 * pi * ref_phase(time))))
Rsource source ref_in 50

* PRESET CODES
Vpd pd 0 0
Vbypass bypass 0 0
Vgate gate_en 0 {vdd}
Vhold hold 0 PWL(0 {vdd} {hold_release} {vdd} {hold_release + 100p} 0)
Vpreset preset 0 PWL(0 {vdd} {preset_release} {vdd} {preset_release + 100p} 0)
Vn4 n4 0 {vdd * bit(ratio, 4)}
Vn3 n3 0 {vdd * bit(ratio, 3)}
Vn2 n2 0 {vdd * bit(ratio, 2)}
Vn1 n1 0 {vdd * bit(ratio, 1)}
Vn0 n0 0 {vdd * bit(ratio, 0)}
Vband5 band5 0 {vdd * bit(band, 5)}
Vband4 band4 0 {vdd * bit(band, 4)}
Vband3 band3 0 {vdd * bit(band, 3)}
Vband2 band2 0 {vdd * bit(band, 2)}
Vband1 band1 0 {vdd * bit(band, 1)}
Vband0 band0 0 {vdd * bit(band, 0)}

* WINDOW HOLD START
* From empty, w2 takes about 1.4 us to charge on its hold. A servo as in the window trip deck holds
* it where the reset 11 ns after each reference edge would move no charge, following the window
* current as the loop settles, and lets it go before the measuring window, which checks its move.
Vw2hold w2hold 0 PULSE(0 1 {ref_start+11n} 100p 100p 300p {1/fref})
Vw2on w2on 0 PWL(0 1 {release_at} 1 {release_at+100p} 0)
* ngspice reads u(time-{...}) as 1 throughout, so the start goes in a parameter by name.
.param servo_from={ref_start+servo_start/fref}
Bservoon servoon 0 V=u(time-servo_from-10n)*u(sin(pi*fref*(time-servo_from-5n)))
Bw2 xpll.xwincomp.w2 0 I=v(w2hold)*v(w2on)*(v(xpll.xwincomp.w2)-{hold_level}-v(held))*100m
Bservo 0 servosum I=v(w2hold)*v(w2on)*v(servoon)*(v(xpll.xwincomp.w2)-{hold_level}-v(held))*100m
Cservo servosum 0 {share_cap}
Rservo servosum 0 1T
Bheld 0 held I=(v(servosum)-v(held))*(1-v(w2hold))*1m
Cheld held 0 1p
Rheld held 0 1T

* LOOP
Xpll vdd vss ref_in pd preset hold bypass gate_en n4 n3 n2 n1 n0
+ band5 band4 band3 band2 band1 band0 clk_out ref_on hi lo div aitra_pll
Cload clk_out 0 20f
Chi hi 0 5f
Clo lo 0 5f

* KLU ran the tt deck in 332 CPU s against 402 for the default solver, with the spur within 0.1 dB
* and the static phase within 1 ps.
.options method=trap klu
.save v(xpll.ref) v(div) v(clk_out) i(vdd) v(xpll.vctrl) v(xpll.vreg) v(xpll.vmid) v(xpll.vp)
+ v(hi) v(lo) v(xpll.xchargepump.source) v(xpll.ring) v(xpll.xwincomp.w2) v(xpll.xwincomp.na)
+ v(xpll.xwincomp.np) v(held)
.control
set num_threads=1
set numdgt=12
tran $&tstep $&stop 0 $&tstep uic

* START CHECK
* The bias core's own nodes, so that no preset can hide a dead bias
let check_from = check_at - 40n
meas tran start_na avg v(xpll.xwincomp.na) from=$&check_from to=$&check_at
meas tran start_np avg v(xpll.xwincomp.np) from=$&check_from to=$&check_at
meas tran start_vmid avg v(xpll.vmid) from=$&check_from to=$&check_at
meas tran start_vreg avg v(xpll.vreg) from=$&check_from to=$&check_at
meas tran start_vctrl avg v(xpll.vctrl) from=$&check_from to=$&check_at
meas tran start_follower avg v(xpll.xchargepump.source) from=$&check_from to=$&check_at
meas tran start_ring_low min v(xpll.ring) from=$&check_from to=$&check_at
meas tran start_ring_high max v(xpll.ring) from=$&check_from to=$&check_at
let start_ring_swing = start_ring_high - start_ring_low
let start_ok = (start_na gt 0.3) and (start_na lt 1.2) and (start_np gt 0.5) and (start_np lt vdd_level - 0.3)
let start_ok = start_ok and (abs(start_vreg - start_vctrl) lt 0.05)
let start_ok = start_ok and (start_follower gt 0.1) and (start_follower lt start_vreg)
let start_ok = start_ok and (start_ring_swing gt 0.5 * start_vreg)
print start_ring_swing start_ok
if start_ok
  echo "start: biases, regulator and ring running before the preset is released"
else
  echo "start failed: na $&start_na, np $&start_np, vreg $&start_vreg, follower $&start_follower, ring swing $&start_ring_swing"
end

wrdata loop.txt v(xpll.ref) v(div) v(clk_out) i(vdd) v(xpll.vctrl) v(xpll.vreg) v(xpll.vmid) v(xpll.vp) v(hi) v(lo) v(xpll.ring) v(xpll.xwincomp.w2) v(held)
.endc
.end
