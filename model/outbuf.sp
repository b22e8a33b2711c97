.subckt outbuf vdd vss vreg ring ref gate bypass pd clk_out

* INPUTS
Nsense_ring sense_ring ring vreg vss sense
Nsense_ref sense_ref ref vdd vss sense
Nsense_gate sense_gate gate vdd vss sense
Nsense_bypass sense_bypass bypass vdd vss sense
Nsense_pd sense_pd pd vdd vss sense
Ain [sense_ring sense_ref sense_gate sense_bypass sense_pd] [d_ring d_ref d_gate d_bypass d_pd] bridge_in

* RING PATH
* gate and bypass are taken on the ring's falling edge, so the ring path changes only while the ring is low
Aallow [d_gate ~d_pd ~d_select] d_allow gate_and
Aring_gate d_allow ~d_ring NULL d_pd d_ring_open NULL flop
Aring_path [d_ring d_ring_open] d_ring_out gate_and

* REFERENCE PATH
Aselect d_bypass ~d_ref NULL NULL d_select NULL flop
Aref_path [d_ref d_select] d_ref_out gate_and

* OUTPUT
Amerge [d_ring_out d_ref_out] d_merged output_or
Aout [d_merged] [level] bridge_out
Ndrive clk_out level vdd vss driver

.model sense rail_sense fraction=0.5
.model driver rail_driver rout={outbuf_rout}
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay={bridge_delay} fall_delay={bridge_delay})
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise={logic_edge} t_fall={logic_edge})
.model gate_and d_and(rise_delay={logic_delay} fall_delay={logic_delay})
.model output_or d_or(rise_delay={outbuf_delay} fall_delay={outbuf_delay})
.model flop d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay}
+ rise_delay={bridge_delay} fall_delay={bridge_delay} ic=0)
.ends outbuf
