.subckt aitra_pll vdd vss ref_in pd preset hold bypass gate_en n4 n3 n2 n1 n0
+ band5 band4 band3 band2 band1 band0 clk_out ref_on hi lo div

* REFERENCE AND DETECTOR
Xrefbuf vdd vss pd ref_in ref ref_on refbuf
Xpfd vdd vss ref div hold up dn pfd
Xchargepump vdd vss pd preset ref vreg up dn vp iwin chargepump
Xsampfilt vdd vss pd preset ref vmid vp vctrl sampfilt

* REGULATED RING
Xregulator vdd vss pd vctrl vreg pass_gate regulator
Xvco vdd vss pass_gate vreg band5 band4 band3 band2 band1 band0 ring vco

* FEEDBACK
Xlevelshift vdd vss vreg ring div_in levelshift
Xdivider vdd vss n4 n3 n2 n1 n0 hold div_in div divider

* WINDOW AND OUTPUT
Xwincomp vdd vss pd ref vctrl vmid iwin hi lo wincomp
Xoutbuf vdd vss vreg ring ref_on gate_en bypass pd clk_out outbuf

* WIRE ESTIMATES BETWEEN BLOCKS
Cw_ref ref vss 25f
Cw_div div vss 10f
Cw_up up vss 5f
Cw_dn dn vss 5f
Cw_vp vp vss 5f
Cw_vctrl vctrl vss 10f
Cw_vmid vmid vss 10f
Cw_div_in div_in vss 5f
Cw_iwin iwin vss 5f
Cw_ring ring vss 8f ; the ring's route to the level shifter and the output buffer
Cw_pass_gate pass_gate vss 5f
Cw_ref_on ref_on vss 15f
.ends aitra_pll
