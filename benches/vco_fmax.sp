* aitra vco fastest band with vreg held at 1.5 V

.param vhold=1.5
.param gate_low=0.2
.param gate_high=1.4
.param trials=9
.param ramp=1n
.param settle=8n
.param cycles=6
.param step=12p
.param stop=16n
.param temp_cold=-40
.param temp_room=27
.param temp_hot=125

.csparam vhold_value={vhold}
.csparam level={vhold/2}
.csparam gate_low_value={gate_low}
.csparam gate_high_value={gate_high}
.csparam trial_count={trials}
.csparam settle_time={settle}
.csparam cycle_count={cycles}
.csparam time_step={step}
.csparam stop_time={stop}
.csparam cold={temp_cold}
.csparam room={temp_room}
.csparam hot={temp_hot}

* SUPPLIES
VDD vdd 0 PWL(0 0 {ramp} {vdd})
VSS vss 0 0

* PASS GATE SERVO
* The gate is held by an ideal source, set between runs so that vreg lands on vhold
VG gate_source 0 {gate_low}
RG gate_source gate 1k

* FASTEST BAND
VB5 band5 0 0
VB4 band4 0 0
VB3 band3 0 0
VB2 band2 0 0
VB1 band1 0 0
VB0 band0 0 0

XDUT vdd vss gate vreg band5 band4 band3 band2 band1 band0 ring vco

* RING LOAD
* Inputs of the level shifter and the output buffer, as the vco's own dummies present them
XLSP shift_out ring vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
XLSN shift_out ring vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLBN buffer_out ring vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBP buffer_out ring vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CLR ring vss 12f ; the route outside the cell (8f, as in aitra_pll) and these inputs' wiring (4f)
CLS shift_out vss 1f
CLB buffer_out vss 2f
IKICK 0 ring PULSE(0 100u {ramp} 20p 20p 200p 1)

.options method=trap
.control
set num_threads=1
set numdgt=12
set worst = 1e12
set missed = 0
foreach temperature $&cold $&room $&hot
  option temp=$temperature

  * GATE SEARCH
  * Bisection on the pass gate, then the frequency interpolated to vhold between the two runs
  * that bracket it; every run starts from the supply ramp.
  set gate_below = "$&gate_low_value"
  set gate_above = "$&gate_high_value"
  set seen_high = 0
  set seen_low = 0
  let trial = 0
  while trial < trial_count
    let gate_try = ($gate_below + $gate_above)/2
    alter VG dc=$&gate_try
    tran $&time_step $&stop_time 0 $&time_step uic
    meas tran supply avg v(vreg) from=$&settle_time to=$&stop_time

    * A ring far below vhold runs too slowly for the window, so only near trials are timed
    let rate = 0
    let near = abs(supply - vhold_value) lt 0.05
    if near
      meas tran edge_first when v(ring)=$&level rise=1 td=$&settle_time
      meas tran edge_last when v(ring)=$&level rise=$&cycle_count td=$&settle_time
      let rate = (cycle_count - 1)/(edge_last - edge_first)/1e6
    end
    if supply gt vhold_value
      set gate_below = "$&gate_try"
      set held_high = "$&supply"
      set rate_high = "$&rate"
      set seen_high = 1
    else
      set gate_above = "$&gate_try"
      set held_low = "$&supply"
      set rate_low = "$&rate"
      set seen_low = 1
    end
    destroy all
    let trial = trial + 1
  end

  if $seen_high
    if $seen_low
      let fmax = $rate_low + ($rate_high - $rate_low)*(vhold_value - $held_low)/($held_high - $held_low)
      let spread = $held_high - $held_low
      let untimed = ($rate_low lt 1) or ($rate_high lt 1)
      if untimed
        set missed = 1
      end
      echo "at $temperature C the fastest band runs at $&fmax MHz, bracketed within $&spread V of vreg"
      if spread gt 0.02
        set missed = 1
      end
      let slower = fmax lt $worst
      if slower
        set worst = "$&fmax"
      end
    else
      set missed = 1
    end
  else
    set missed = 1
  end
end

if $missed
  echo "vco_fmax: vreg was not bracketed at its hold value, no figure"
else
  echo "fmax_mhz = $worst"
end
.endc
.end
