* aitra jitter: noise of the generated V_mid
* By hand, models.spice holds the corner's model header and the netlists of the wincomp cell.
.include models.spice

.param vctrl_v=1.45
.param iwin=8u

* SUPPLIES AND INPUTS
* The reference is held low, so the comparators' switches stand still and vmid is at DC.
VDD vdd 0 {vdd}
VSS vss 0 0
VPD pd 0 0
VREF ref 0 0
VCTRL vctrl 0 {vctrl_v} ac 1
IWIN vdd iwin {iwin}

* WINDOW COMPARATORS AND V_MID
XWIN vdd vss pd ref vctrl vmid iwin hi lo wincomp

* KLU gives wrong .noise results here, so the sparse solver is named
.options method=trap sparse
.control
set num_threads=1
op
let vmid_dc = v(vmid)
print vmid_dc
noise v(vmid) VCTRL dec 10 1e4 1e9 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata jitter_vmid_noise.dat all
.endc
.end
