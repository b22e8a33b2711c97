* aitra reference buffer: duty, delay, power-down and leakage

.param vdd=1.8
.param period=20n
.param edge=200p
.param ramp=3n
.param first=10n
.param duty_cycles=6
.param pd_cycles=6
.param ref_load=100f
.param ref_on_load=30f

* PLAN
* The reference runs for the duty cycles, pd rises mid-cycle and the reference runs on through
* pd_cycles. It then stops low, later steps high, and the supply current is averaged after each.
.param pd_at={first+(duty_cycles+1)*period+0.6*period}
.param pulses={duty_cycles+pd_cycles+3}
.param stopped={first+pulses*period}
.param raised={stopped+40n}
.param stop={raised+40n}

.include models.spice

* SUPPLY AND INPUTS
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vref_train ref_mid 0 PULSE(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period} {pulses})
Vref_step ref_src ref_mid PWL(0 0 {raised} 0 {raised+edge} {vdd})
Rref ref_src ref_in 50
Vpd pd 0 PWL(0 0 {pd_at} 0 {pd_at+100p} {vdd})

* BUFFER AND LOADS
Xbuf vdd 0 pd ref_in ref ref_on refbuf
Cref ref 0 {ref_load}
Cref_on ref_on 0 {ref_on_load}

.csparam stop={stop}
.csparam quiet={first-edge}
.csparam before={ramp+2n}
.csparam low_from={stopped+20n}
.csparam low_to={raised}
.csparam high_from={raised+20n}

.options method=trap klu
.control
set num_threads=1
set numdgt=12
tran 20p $&stop 0 100p uic

* STARTED
* Input low before the first edge: the Schmitt output is high, ref and ref_on low.
meas tran started_st find v(xbuf.st) at=$&quiet
meas tran started_ref find v(ref) at=$&quiet
meas tran started_ref_on find v(ref_on) at=$&quiet

* LEAKAGE
meas tran leak_low avg i(Vdd) from=$&low_from to=$&low_to
meas tran leak_high avg i(Vdd) from=$&high_from to=$&stop
wrdata refbuf.txt v(ref_in) v(ref) v(ref_on)
echo "reference_run = 1"
.endc
.end
