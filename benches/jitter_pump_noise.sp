* aitra jitter: charge-pump current noise with both switches on
* By hand, models.spice holds the corner's model header and the netlists of the chargepump cell.
.include models.spice

.param vreg_v=1.45
.param vmid_v=1.45
.param icp=46u

* SUPPLIES AND INPUTS
* Up and down are held on together, as in the overlap of every locked cycle.
VDD vdd 0 {vdd}
VSS vss 0 0
VPD pd 0 0
VPRE preset 0 0
VREF ref 0 0
VREG vreg 0 {vreg_v}
VUP up 0 {vdd}
VDN dn 0 {vdd} ac 1

* PUMP
* A noiseless sink stands for the switched-capacitor reference, which is still at DC.
XCP vdd vss pd preset ref vreg up dn vp iwin chargepump
IBIAS xcp.drain 0 {icp}
VWIN iwin 0 {vmid_v}
VHP vp 0 {vmid_v}
HSENSE isense 0 VHP 1

* KLU gives wrong .noise results here, so the sparse solver is named
.options method=trap sparse
.control
set num_threads=1
op
let net_current = i(VHP)
print net_current
noise v(isense) VDN dec 10 1e4 1e9 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata jitter_pump_noise.dat all
.endc
.end
