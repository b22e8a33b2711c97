* aitra level shifter and divider: division counts over a stepped ring frequency

.param vdd=1.8
.param vreg=1.3
.param ratio=16
.param ramp=3n
.param hold_cycles=12
.param divisions=4
.param f1=400e6
.param f2=800e6
.param f3=1200e6
.param f4=1400e6
.param edge_share=0.25
.param ring_load=10f
.param div_load=10f

* FREQUENCY STEPS
* The ring's phase is a piecewise-linear function of time: each step holds its frequency for
* enough cycles to give the divider a few whole divisions. The first step also covers the hold, and
* it ends half a division short, so that each later step starts half a division before a div edge
* and not just after one, where the bench would skip it as settling.
.param start={ramp+5n}
.param lead={floor(ratio/2)}
.param c1={(hold_cycles+divisions*ratio-lead)}
.param c0={divisions*ratio}
.param t1={start+c1/f1}
.param t2={t1+c0/f2}
.param t3={t2+c0/f3}
.param t4={t3+c0/f4}
.param release={start+hold_cycles/f1}
.param tstep={1/(25*max(max(f1,f2),max(f3,f4)))}

.include models.spice

* SUPPLIES
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vreg vreg 0 PWL(0 0 {ramp} {vreg})

* RING-LIKE DRIVE
* A trapezoid of the phase, rising over a quarter period, then a ring stage at twice minimum length
* that drives the tap the way the ring does.
Bphase phase 0 V=pwl(time, 0, 0, {start}, 0, {t1}, {c1}, {t2}, {c1+c0}, {t3}, {c1+2*c0}, {t4}, {c1+3*c0}, {t4+1}, {c1+3*c0})
Bsrc src 0 V={vreg}*max(0, min(1, min((v(phase)-floor(v(phase)))/{edge_share}, (0.5+{edge_share}-(v(phase)-floor(v(phase))))/{edge_share})))
Xdrv_p ring src vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Xdrv_n ring src 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
Cring ring 0 {ring_load}

* RATIO AND HOLD
Vhold hold 0 PWL(0 0 {ramp} {vdd} {release} {vdd} {release+100p} 0)
Vn4 n4 0 PWL(0 0 {ramp} {vdd*(floor(ratio/16)-2*floor(ratio/32))})
Vn3 n3 0 PWL(0 0 {ramp} {vdd*(floor(ratio/8)-2*floor(ratio/16))})
Vn2 n2 0 PWL(0 0 {ramp} {vdd*(floor(ratio/4)-2*floor(ratio/8))})
Vn1 n1 0 PWL(0 0 {ramp} {vdd*(floor(ratio/2)-2*floor(ratio/4))})
Vn0 n0 0 PWL(0 0 {ramp} {vdd*(ratio-2*floor(ratio/2))})

* LEVEL SHIFTER AND DIVIDER
Xls vdd 0 vreg ring div_in levelshift
Xdiv vdd 0 n4 n3 n2 n1 n0 hold div_in div divider
Cdiv div 0 {div_load}

.csparam tstep={tstep}
.csparam stop={t4}
.csparam release={release}
.csparam bound0={start}
.csparam bound1={t1}
.csparam bound2={t2}
.csparam bound3={t3}
.csparam bound4={t4}

.options method=trap klu
.control
set num_threads=1
set numdgt=12
tran $&tstep $&stop 0 $&tstep uic

* STARTED
* The ratio latch shows the ratio and the counter has filled by the end of the hold.
meas tran started_l4 find v(xdiv.l4) at=$&release
meas tran started_l1 find v(xdiv.l1) at=$&release
meas tran started_l0 find v(xdiv.l0) at=$&release
meas tran started_p1 find v(xdiv.p1) at=$&release
meas tran started_p2 find v(xdiv.p2) at=$&release
meas tran started_div_max max v(div) from=$&bound0 to=$&release
print release bound0 bound1 bound2 bound3 bound4
wrdata divider.txt v(ring) v(div_in) v(div)
echo "divider_run = 1"
.endc
.end
