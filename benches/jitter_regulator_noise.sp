* aitra jitter: regulator output noise into the pass device and ring load
* By hand, models.spice holds the corner's model header and the netlists of the regulator and vco cells.
.include models.spice

.param vctrl_v=1.45
.param iring=430u
.param b5=0
.param b4=1
.param b3=0
.param b2=0
.param b1=0
.param b0=0

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0
VPD pd 0 0
VCTRL vctrl 0 {vctrl_v} ac 1
VB5 band5 0 {b5*vdd}
VB4 band4 0 {b4*vdd}
VB3 band3 0 {b3*vdd}
VB2 band2 0 {b2*vdd}
VB1 band1 0 {b1*vdd}
VB0 band0 0 {b0*vdd}

* REGULATOR, PASS DEVICE AND RING
* Every stage input is held high, so no ring PMOS conducts and the held nodes never shunt vreg.
* A resistor draws the ring's mean running current.
XREG vdd vss pd vctrl vreg gate regulator
XVCO vdd vss gate vreg band5 band4 band3 band2 band1 band0 ring vco
VHR ring 0 {vctrl_v}
VH1 xvco.n1 0 {vctrl_v}
VH2 xvco.n2 0 {vctrl_v}
RLOAD vreg 0 {vctrl_v/iring}

* KLU gives wrong .noise results here, so the sparse solver is named
.options method=trap sparse
.control
set num_threads=1
op
let vreg_dc = v(vreg)
print vreg_dc
noise v(vreg) VCTRL dec 10 1e4 1e9 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata jitter_regulator_noise.dat all
.endc
.end
