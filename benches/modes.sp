* aitra modes: power-down current and vreg, bypass, and the start after power-down
* Run from a folder that holds models.spice (the corner's models, the cells and spice/aitra_pll.sp).
.include models.spice

* The run starts from the power-down operating point. After one reference cycle, the supply current
* and vreg are read over the next two whole cycles, the second against the first.
.param ref_start=2n
.param current_from=22n
.param current_to=64n
.param bypass_rise=64n
.param pd_fall=157n
.param stop=317n
.param bias_span=40n
.param hot=125
.param hot_run=1

* The reference path opens at the first reference fall after bypass rises, 8 ns later here.
.param bypass_from={bypass_rise+13n}

* From the power-down operating point vmid starts near 1.75 V and dips to about 1.26 V. vmid and vreg
* are within 2 mV of their level 100 ns after pd falls at tt and 130 ns after at ss, and the start
* check averages them over the last 40 ns, from 120 ns after pd falls.
.param bias_from={stop-bias_span}

.csparam stop={stop}
.csparam current_from={current_from}
.csparam current_to={current_to}
.csparam bypass_from={bypass_from}
.csparam pd_fall={pd_fall}
.csparam bias_from={bias_from}
.csparam hot={hot}
.csparam hot_run={hot_run}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsource source 0 PULSE(0 {vdd} {ref_start} 200p 200p 9.8n 20n)
Rsource source ref_in 50

* MODES
Vpd pd 0 PWL(0 {vdd} {pd_fall} {vdd} {pd_fall+100p} 0)
Vbypass bypass 0 PWL(0 0 {bypass_rise} 0 {bypass_rise+100p} {vdd})
Vgate gate_en 0 0
Vpreset preset 0 {vdd}
Vhold hold 0 {vdd}
Vn4 n4 0 {vdd}
Vn3 n3 0 0
Vn2 n2 0 0
Vn1 n1 0 0
Vn0 n0 0 0
Vband5 band5 0 0
Vband4 band4 0 0
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0

* PLL
Xpll vdd vss ref_in pd preset hold bypass gate_en n4 n3 n2 n1 n0
+ band5 band4 band3 band2 band1 band0 clk_out ref_on hi lo div aitra_pll
Cload clk_out 0 20f

* LATCH STATES
* Power-down clocks neither comparator's hold latch, and the reference path's flop sees no edge
* at the operating point. A DC solution parks them at their metastable point, 13 uA each, and gmin
* stepping drops a .nodeset, so their states are held for the operating point and let go after it.
.ic v(xpll.xwincomp.xhi.q)=0 v(xpll.xwincomp.xhi.qb)={vdd}
.ic v(xpll.xwincomp.xlo.q)=0 v(xpll.xwincomp.xlo.qb)={vdd}
.ic v(xpll.xoutbuf.xf3.m)=0 v(xpll.xoutbuf.xf3.mb)={vdd}
* The ring path's flops start from the worse power-up state, a one in each master, which the clear
* must empty before it lets go.
.ic v(xpll.xoutbuf.xf1.m)={vdd} v(xpll.xoutbuf.xf2.m)={vdd}

.options method=trap klu
.control
set num_threads=1
set numdgt=12
tran 20p $&stop 0 50p

* START CHECK
meas tran start_ref_on_low min v(ref_on) from=$&current_from to=$&current_to
meas tran start_ref_on_high max v(ref_on) from=$&current_from to=$&current_to
meas tran start_vreg avg v(xpll.vreg) from=$&bias_from to=$&stop
meas tran start_vmid avg v(xpll.vmid) from=$&bias_from to=$&stop
let start_ok = (start_ref_on_low lt 0.2) and (start_ref_on_high gt 1.5)
let start_ok = start_ok and (start_vmid gt 1.2) and (start_vmid lt 1.6) and (start_vreg gt 1.0)
print start_ref_on_low start_ref_on_high start_vmid start_vreg start_ok
if start_ok
  echo "start: ref_on running in power-down, vmid and vreg up after pd falls"
else
  echo "start failed: ref_on $&start_ref_on_low to $&start_ref_on_high, vmid $&start_vmid, vreg $&start_vreg"
end

* PLAN
print current_from current_to bypass_from pd_fall stop hot_run
wrdata modes.txt v(ref_on) v(clk_out) i(vdd) v(xpll.vreg)

* HOT POWER-DOWN
* Leakage only: the operating point at the hot temperature, with ref_on stopped
if hot_run
  option temp=$&hot
  tran 10p 20p 0 10p
  let hot_current = -i(vdd)[0]
  let hot_vreg = v(xpll.vreg)[0]
  print hot_current hot_vreg
end
.endc
.end
