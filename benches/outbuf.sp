* aitra output buffer: runts, gated edges and bypass edges

.param vdd=1.8
.param vreg=1.3
.param period=1.25n
.param ramp=3n
.param clear=40n
.param settle=80n
.param gate_spacing=8n
.param pd_spacing=40n
.param bypass_spacing=45n
.param reference=20n
.param bypass_cycles=6
.param gate_phases=16
.param mode_phases=8
.param load=20f

* TOGGLE PLAN
* Every control toggles in its own segment, one phase step of the ring per pair of toggles. The gate's
* sixteen rises and sixteen falls land at every sixteenth of a ring period. pd and bypass share its
* synchroniser, so they take alternate eighths, four toggles each, and between them reach every eighth.
* pd's segment starts whole ring periods after the gate's, which keeps its toggles on the grid of
* phase steps and so off the ring's edges.
.param gate_whole={floor(gate_spacing/period+0.5)*period}
.param pd_whole={floor(pd_spacing/period+0.5)*period}
.param bypass_whole={floor(bypass_spacing/period+0.5)*period}
.param gate_step={period/gate_phases}
.param mode_step={period/mode_phases}
.param mode_toggles={mode_phases/2}
.param gate_start={settle}
.param gate_end={gate_start+gate_phases*(2*gate_whole+gate_step)}
.param pd_start={gate_end+gate_whole}
.param pd_end={pd_start+mode_toggles*(2*pd_whole+2*mode_step)}
.param bypass_start={pd_end+mode_step}
.param bypass_end={bypass_start+mode_toggles*(2*bypass_whole+2*mode_step)}
.param final={bypass_end+2*reference}
.param stop={final+(bypass_cycles+1)*reference}
.param edge=100p

.include models.spice

* SUPPLIES
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vreg vreg 0 PWL(0 0 {ramp} {vreg})

* RING AND REFERENCE
* The ring starts after the supply, during the clear. Its edges sit a fifth of a phase step off the
* control toggles, because coincident source breakpoints stall the time step.
Vring ringsrc 0 PULSE(0 {vreg} {clear/2+gate_step/5} {0.2*period} {0.2*period} {0.3*period} {period})
Rring ringsrc ring 500
Vrefsrc refsrc 0 PULSE(0 {vdd} {ramp+5n} 200p 200p 9.8n {reference})
Rref refsrc refin 50
XBN1 refmid refin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 refmid refin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 ref refmid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 ref refmid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROLS
* Each is a step source in series with a pulse train.
Vgate_step gate_mid 0 PWL(0 0 {gate_end} 0 {gate_end+edge} {vdd})
Vgate_train gate_src gate_mid PULSE(0 {vdd} {gate_start} {edge} {edge} {gate_whole+gate_step/2-edge} {2*gate_whole+gate_step} {gate_phases})
Rgate gate_src gate 100
Vpd_step pd_mid 0 PWL(0 {vdd} {ramp} {vdd} {clear} {vdd} {clear+edge} 0 {final} 0 {final+edge} {vdd})
Vpd_train pd_src pd_mid PULSE(0 {vdd} {pd_start} {edge} {edge} {pd_whole+mode_step/2-edge} {2*pd_whole+2*mode_step} {mode_toggles})
Rpd pd_src pd 100
Vbypass_step bypass_mid 0 PWL(0 0 {bypass_end} 0 {bypass_end+edge} {vdd})
Vbypass_train bypass_src bypass_mid PULSE(0 {vdd} {bypass_start} {edge} {edge} {bypass_whole+mode_step/2-edge} {2*bypass_whole+2*mode_step} {mode_toggles})
Rbypass bypass_src bypass 100

* BUFFER
Xbuf vdd 0 vreg ring ref gate bypass pd out outbuf
Cload out 0 {load}

.csparam tstep={period/15}
.csparam stop={stop}
.csparam clear={clear}
.csparam settle={settle}
.csparam plan_gate_step={gate_step}
.csparam plan_mode_step={mode_step}
.csparam plan_gate_start={gate_start}
.csparam plan_gate_whole={gate_whole}
.csparam plan_gate_end={gate_end}
.csparam plan_pd_start={pd_start}
.csparam plan_pd_whole={pd_whole}
.csparam plan_bypass_start={bypass_start}
.csparam plan_bypass_whole={bypass_whole}
.csparam plan_final={final}

.options method=trap klu
.control
set num_threads=1
set numdgt=12
tran $&tstep $&stop 0 $&tstep uic

* STARTED
meas tran started_ring_on find v(xbuf.ring_on) at=$&clear
meas tran started_ring_sync find v(xbuf.ring_sync) at=$&clear
meas tran started_ref_on find v(xbuf.ref_on) at=$&clear
meas tran started_out find v(out) at=$&clear
meas tran started_rclk_min min v(xbuf.rclk) from=$&clear to=$&settle
meas tran started_rclk_max max v(xbuf.rclk) from=$&clear to=$&settle

* PLAN
print plan_gate_step plan_mode_step plan_gate_start plan_gate_whole plan_gate_end plan_pd_start plan_pd_whole
print plan_bypass_start plan_bypass_whole plan_final stop settle
wrdata outbuf.txt v(out) v(ref)
echo "outbuf_run = 1"
.endc
.end
