.subckt levelshift vdd vss vreg ring div_in
Nsense sense ring vreg vss sense
Ain [sense] [d_ring] bridge_in
Abuffer d_ring d_out buffer
Aout [d_out] [level] bridge_out
Ndrive div_in level vdd vss driver

.model sense rail_sense fraction=0.5
.model driver rail_driver rout={driver_rout}
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay={bridge_delay} fall_delay={bridge_delay})
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise={logic_edge} t_fall={logic_edge})
.model buffer d_buffer(rise_delay={levelshift_delay} fall_delay={levelshift_delay})
.ends levelshift
