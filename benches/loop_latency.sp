* aitra level shifter and divider latency after hold
* Run from a folder that holds models.spice (the corner's models and the cells).
.include models.spice

.param ramp=5n
.param ring_hz=800e6
.param vring=1.4
.param ratio=16
.param hold_release=46n
.param stop=98n
.param tstep=25p

.func bit(x, k) {floor(x / 2**k) - 2 * floor(x / 2**(k + 1))}
.param ring_period={1 / ring_hz}
.param ring_edge={0.15 / ring_hz}

.csparam stop={stop}
.csparam tstep={tstep}
.csparam hold_release={hold_release}
.csparam supply_level={vdd}

* SUPPLIES
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vreg vreg 0 PWL(0 0 {ramp} {vring})

* RING AND CODES
Vring source 0 PULSE(0 {vring} {2 * ramp} {ring_edge} {ring_edge} {ring_period / 2 - ring_edge} {ring_period})
Rring source ring 200
Vhold hold 0 PWL(0 {vdd} {hold_release} {vdd} {hold_release + 100p} 0)
Vn4 n4 0 {vdd * bit(ratio, 4)}
Vn3 n3 0 {vdd * bit(ratio, 3)}
Vn2 n2 0 {vdd * bit(ratio, 2)}
Vn1 n1 0 {vdd * bit(ratio, 1)}
Vn0 n0 0 {vdd * bit(ratio, 0)}

Xlevelshift vdd 0 vreg ring div_in levelshift
Xdivider vdd 0 n4 n3 n2 n1 n0 hold div_in div divider
Cpfd div 0 10f

.options method=trap
.control
set num_threads=1
set numdgt=12
tran $&tstep $&stop 0 $&tstep uic

* START CHECK
let check_from = hold_release - 10n
meas tran start_shift_low min v(div_in) from=$&check_from to=$&hold_release
meas tran start_shift_high max v(div_in) from=$&check_from to=$&hold_release
let start_ok = (start_shift_low lt 0.2) and (start_shift_high gt 0.8 * supply_level)
print start_ok
if start_ok
  echo "start: level shifter switching before hold is released"
else
  echo "start failed: level shifter swings $&start_shift_low to $&start_shift_high"
end

wrdata loop_latency.txt v(ring) v(div)
.endc
.end
