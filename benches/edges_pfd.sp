* aitra phase-frequency detector: transfer, reset pulse and dead zone

.param vdd=1.8
.param period=20n
.param edge=200p
.param ramp=3n
.param first=10n
.param cycles=21
.param ref_load=100f
.param ref_on_load=30f
.param pump_vreg=1.4
.param pump_iwin=0.6
.param stop={first+cycles*period}

.include models.spice

* SUPPLIES
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vpump_vreg pump_vreg 0 PWL(0 0 {ramp} {pump_vreg})
Vpump_vp pump_vp 0 PWL(0 0 {ramp} {pump_vreg})
Vpump_iwin pump_iwin 0 PWL(0 0 {ramp} {pump_iwin})

* REFERENCE AND DIVIDED CLOCK
* Each through 50 ohm and a reference buffer. The first two cycles sit at zero error and let the
* detector settle from its power-up state, the third gives the reset pulse and the offset, and the
* rest sweep the error (ns) over -3, -2, -1, -0.5, -0.2, -0.1, -0.05, -0.02, -0.01, then the same
* values positive.
Vref ref_src 0 PULSE(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Rref ref_src ref_in 50
Vdiv div_src 0 PWL(0 0
+ {first-edge/2} 0 {first-edge/2+edge} {vdd} {first-edge/2+period/2} {vdd} {first-edge/2+period/2+edge} 0
+ {first+1*period-edge/2} 0 {first+1*period-edge/2+edge} {vdd} {first+1*period-edge/2+period/2} {vdd} {first+1*period-edge/2+period/2+edge} 0
+ {first+2*period-edge/2} 0 {first+2*period-edge/2+edge} {vdd} {first+2*period-edge/2+period/2} {vdd} {first+2*period-edge/2+period/2+edge} 0
+ {first+3*period-3e-9-edge/2} 0 {first+3*period-3e-9-edge/2+edge} {vdd} {first+3*period-3e-9-edge/2+period/2} {vdd} {first+3*period-3e-9-edge/2+period/2+edge} 0
+ {first+4*period-2e-9-edge/2} 0 {first+4*period-2e-9-edge/2+edge} {vdd} {first+4*period-2e-9-edge/2+period/2} {vdd} {first+4*period-2e-9-edge/2+period/2+edge} 0
+ {first+5*period-1e-9-edge/2} 0 {first+5*period-1e-9-edge/2+edge} {vdd} {first+5*period-1e-9-edge/2+period/2} {vdd} {first+5*period-1e-9-edge/2+period/2+edge} 0
+ {first+6*period-0.5e-9-edge/2} 0 {first+6*period-0.5e-9-edge/2+edge} {vdd} {first+6*period-0.5e-9-edge/2+period/2} {vdd} {first+6*period-0.5e-9-edge/2+period/2+edge} 0
+ {first+7*period-0.2e-9-edge/2} 0 {first+7*period-0.2e-9-edge/2+edge} {vdd} {first+7*period-0.2e-9-edge/2+period/2} {vdd} {first+7*period-0.2e-9-edge/2+period/2+edge} 0
+ {first+8*period-0.1e-9-edge/2} 0 {first+8*period-0.1e-9-edge/2+edge} {vdd} {first+8*period-0.1e-9-edge/2+period/2} {vdd} {first+8*period-0.1e-9-edge/2+period/2+edge} 0
+ {first+9*period-0.05e-9-edge/2} 0 {first+9*period-0.05e-9-edge/2+edge} {vdd} {first+9*period-0.05e-9-edge/2+period/2} {vdd} {first+9*period-0.05e-9-edge/2+period/2+edge} 0
+ {first+10*period-0.02e-9-edge/2} 0 {first+10*period-0.02e-9-edge/2+edge} {vdd} {first+10*period-0.02e-9-edge/2+period/2} {vdd} {first+10*period-0.02e-9-edge/2+period/2+edge} 0
+ {first+11*period-0.01e-9-edge/2} 0 {first+11*period-0.01e-9-edge/2+edge} {vdd} {first+11*period-0.01e-9-edge/2+period/2} {vdd} {first+11*period-0.01e-9-edge/2+period/2+edge} 0
+ {first+12*period+0.01e-9-edge/2} 0 {first+12*period+0.01e-9-edge/2+edge} {vdd} {first+12*period+0.01e-9-edge/2+period/2} {vdd} {first+12*period+0.01e-9-edge/2+period/2+edge} 0
+ {first+13*period+0.02e-9-edge/2} 0 {first+13*period+0.02e-9-edge/2+edge} {vdd} {first+13*period+0.02e-9-edge/2+period/2} {vdd} {first+13*period+0.02e-9-edge/2+period/2+edge} 0
+ {first+14*period+0.05e-9-edge/2} 0 {first+14*period+0.05e-9-edge/2+edge} {vdd} {first+14*period+0.05e-9-edge/2+period/2} {vdd} {first+14*period+0.05e-9-edge/2+period/2+edge} 0
+ {first+15*period+0.1e-9-edge/2} 0 {first+15*period+0.1e-9-edge/2+edge} {vdd} {first+15*period+0.1e-9-edge/2+period/2} {vdd} {first+15*period+0.1e-9-edge/2+period/2+edge} 0
+ {first+16*period+0.2e-9-edge/2} 0 {first+16*period+0.2e-9-edge/2+edge} {vdd} {first+16*period+0.2e-9-edge/2+period/2} {vdd} {first+16*period+0.2e-9-edge/2+period/2+edge} 0
+ {first+17*period+0.5e-9-edge/2} 0 {first+17*period+0.5e-9-edge/2+edge} {vdd} {first+17*period+0.5e-9-edge/2+period/2} {vdd} {first+17*period+0.5e-9-edge/2+period/2+edge} 0
+ {first+18*period+1e-9-edge/2} 0 {first+18*period+1e-9-edge/2+edge} {vdd} {first+18*period+1e-9-edge/2+period/2} {vdd} {first+18*period+1e-9-edge/2+period/2+edge} 0
+ {first+19*period+2e-9-edge/2} 0 {first+19*period+2e-9-edge/2+edge} {vdd} {first+19*period+2e-9-edge/2+period/2} {vdd} {first+19*period+2e-9-edge/2+period/2+edge} 0
+ {first+20*period+3e-9-edge/2} 0 {first+20*period+3e-9-edge/2+edge} {vdd} {first+20*period+3e-9-edge/2+period/2} {vdd} {first+20*period+3e-9-edge/2+period/2+edge} 0)
Rdiv div_src div_in 50
Xbuf vdd 0 0 ref_in ref ref_on refbuf
Xbuf_div vdd 0 0 div_in div div_on refbuf
Cref ref 0 {ref_load}
Cref_on ref_on 0 {ref_on_load}
Cdiv div 0 {ref_load}
Cdiv_on div_on 0 {ref_on_load}

* DETECTOR AND ITS LOAD
Xpfd vdd 0 ref div 0 up dn pfd
Xpump vdd 0 0 0 ref pump_vreg up dn pump_vp pump_iwin chargepump

.csparam stop={stop}
.csparam quiet={first-edge}
.csparam before={ramp+2n}

* The step is held to 10 ps because edge times scattered by up to 8 ps at a 50 ps ceiling (ss devices,
* -40 C), which is as large as the smallest errors of the sweep.
.options method=trap klu trtol=1
.control
set num_threads=1
set numdgt=12
tran 10p $&stop 0 10p uic

* STARTED
meas tran started_up_max max v(up) from=$&before to=$&quiet
meas tran started_dn_max max v(dn) from=$&before to=$&quiet
meas tran started_ref_min min v(ref) from=$&before to=$&quiet
meas tran started_ref_max max v(ref) from=$&before to=$&stop
wrdata pfd.txt v(ref) v(div) v(up) v(dn)
echo "detector_run = 1"
.endc
.end
