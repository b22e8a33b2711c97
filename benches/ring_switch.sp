* aitra ring band switch

.param vctrl=1.45
.param before=31
.param after=32
.param ramp=1n
.param settle=20n
.param edge=100p
.param switch_time=1
.param step=10p
* At ss, 125 C the reference run stopping at 60 ns failed its last time step (timestep too small on
* vc#branch at exactly 60 ns); the edges are read well before the end.
.param stop=61n
.param phases=8

.include header.spice
.include cells.spice

.csparam level={vctrl/2}
.csparam settle_time={settle}
.csparam time_step={step}
.csparam stop_time={stop}
.csparam phase_count={phases}

.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* SUPPLIES
VDD vdd 0 PWL(0 0 {ramp} {vdd})
VSS vss 0 0
VPD pd 0 0
VC vctrl 0 {vctrl}

* BAND LINES
* Each bit comes from a flop through about 1 kOhm, with 100 ps edges
VB5 b5 0 PWL(0 {vdd*bit(before,5)} {switch_time} {vdd*bit(before,5)} {switch_time+edge} {vdd*bit(after,5)})
VB4 b4 0 PWL(0 {vdd*bit(before,4)} {switch_time} {vdd*bit(before,4)} {switch_time+edge} {vdd*bit(after,4)})
VB3 b3 0 PWL(0 {vdd*bit(before,3)} {switch_time} {vdd*bit(before,3)} {switch_time+edge} {vdd*bit(after,3)})
VB2 b2 0 PWL(0 {vdd*bit(before,2)} {switch_time} {vdd*bit(before,2)} {switch_time+edge} {vdd*bit(after,2)})
VB1 b1 0 PWL(0 {vdd*bit(before,1)} {switch_time} {vdd*bit(before,1)} {switch_time+edge} {vdd*bit(after,1)})
VB0 b0 0 PWL(0 {vdd*bit(before,0)} {switch_time} {vdd*bit(before,0)} {switch_time+edge} {vdd*bit(after,0)})
RB5 b5 band5 1k
RB4 b4 band4 1k
RB3 b3 band3 1k
RB2 b2 band2 1k
RB1 b1 band1 1k
RB0 b0 band0 1k

* RING
XREG vdd vss pd vctrl vreg gate regulator
XVCO vdd vss gate vreg band5 band4 band3 band2 band1 band0 ring vco
XLOAD vdd vreg vss ring ring_load
IKICK 0 ring PULSE(0 100u {ramp} 20p 20p 200p 1)

.options method=trap
.control
set num_threads=1
set numdgt=12

* REFERENCE RUN
* The band never switches, and the edges around the settle time place the switch instants.
tran $&time_step $&stop_time 0 $&time_step uic
meas tran edge_first when v(ring)=$&level rise=1 td=$&settle_time
meas tran edge_second when v(ring)=$&level rise=2 td=$&settle_time
let cycle = edge_second - edge_first
set first = "$&edge_first"
set cycle = "$&cycle"
wrdata ring_switch_reference.dat v(ring)
destroy all

* SWITCHED RUNS
let phase = 0
while phase < phase_count
  let instant = $first + 3*$cycle + phase*$cycle/phase_count
  set index = "$&phase"
  alterparam switch_time = $&instant
  reset
  tran $&time_step $&stop_time 0 $&time_step uic
  wrdata ring_switch_{$index}.dat v(ring)
  echo "switch_{$index} = $&instant"
  destroy all
  let phase = phase + 1
end
.endc
.end
