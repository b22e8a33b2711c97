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
.param hi_at=1.6u
.param hi_offset=-0.012
.param hi_wait=0.3u
.param hi_slope=-10e3
.param hi_length=1.2u
.param lo_at=3.2u
.param lo_offset=0.012
.param lo_wait=0.3u
.param lo_slope=10e3
.param lo_length=1.2u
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

* SUPPLY
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vss vss 0 0

* REFERENCE
* Edges as in the whole loop, with the 1 ns step and no frequency ramp
.func ref_phase(t) {fref * (t - ref_start - step_size * u(t - step_at))}
Bsource source 0 V = time < ref_start ? 0 : 0.5 * vdd * (1 + tanh(35 * sin(2 * pi * ref_phase(time))))
Rsource source ref_in 50

* PRESET CODES
Vpd pd 0 0
Vbypass bypass 0 0
Vgate gate_en 0 0
Vpreset preset 0 PWL(0 {vdd} {preset_release} {vdd} {preset_release + 100p} 0)
Vrun run 0 PWL(0 0 {run_at} 0 {run_at + 100p} 1)
* The divider's hold, released as the behavioural divider starts
Vhold hold 0 PWL(0 {vdd} {run_at} {vdd} {run_at + 100p} 0)

* RING OFFSET
* A fractional frequency offset of the behavioural ring carries the error through each trip.
* Each ramp moves to its start over its wait, then at its slope (per second) for its length.
* A jump to the start rang about 35% past it and set the flag before the ramp began.
Voffset offset 0 PWL(0 0 {hi_at} 0 {hi_at + hi_wait} {hi_offset}
+ {hi_at + hi_wait + hi_length} {hi_offset + hi_slope * hi_length} {lo_at} {hi_offset + hi_slope * hi_length}
+ {lo_at + lo_wait} {lo_offset} {lo_at + lo_wait + lo_length} {lo_offset + lo_slope * lo_length})

* TRANSISTOR BLOCKS
Xrefbuf vdd vss pd ref_in ref ref_on refbuf
Xpfd vdd vss ref div hold up dn pfd
Xchargepump vdd vss pd preset ref vreg up dn vp iwin chargepump
Xsampfilt vdd vss pd preset ref vmid vp vctrl sampfilt
Xregulator vdd vss pd vctrl vreg pass_gate regulator
Xwincomp vdd vss pd ref vctrl vmid iwin hi lo wincomp
Xoutbuf vdd vss vreg ring_idle ref_on gate_en bypass pd clk_out outbuf
Vring_idle ring_idle 0 0
Cload clk_out 0 20f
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
.options method=trap trtol=1
.control
pre_osdi ring_core.osdi
set num_threads=1
set numdgt=12
tran $&tstep $&stop 0 $&tstep uic

* START CHECK
let check_from = check_at - 40n
meas tran start_vmid avg v(vmid) from=$&check_from to=$&check_at
meas tran start_vreg avg v(vreg) from=$&check_from to=$&check_at
meas tran start_vctrl avg v(vctrl) from=$&check_from to=$&check_at
meas tran start_follower avg v(xchargepump.source) from=$&check_from to=$&check_at
let start_ok = (start_vmid gt 1.2) and (start_vmid lt 1.6) and (abs(start_vreg - start_vctrl) lt 0.05)
let start_ok = start_ok and (start_follower gt 0.1) and (start_follower lt start_vreg)
print start_ok
if start_ok
  echo "start: biases and regulator running before the preset is released"
else
  echo "start failed: vmid $&start_vmid, vreg $&start_vreg, follower $&start_follower"
end

wrdata loop_settling.txt v(ref) v(div) v(vctrl) v(vreg) v(vmid) v(vp) v(hi) v(lo) v(excess) i(vdd)
.endc
.end
