.subckt refbuf vdd vss pd ref_in ref ref_on

* INPUTS
Cin ref_in vss {refbuf_cin}
Nsense_in sense_in ref_in vdd vss sense
Nsense_pd sense_pd pd vdd vss sense
Ain [sense_in sense_pd] [d_in d_pd] bridge_in

* LOGIC
Abuffer d_in d_on buffer
Ainvert d_pd d_run inverter
Agate [d_on d_run] d_ref gate_and

* OUTPUTS
Aout [d_ref d_on] [level_ref level_on] bridge_out
Ndrive_ref ref level_ref vdd vss driver
Ndrive_on ref_on level_on vdd vss driver

.model sense rail_sense fraction=0.5
.model driver rail_driver rout={driver_rout}
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay={bridge_delay} fall_delay={bridge_delay})
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise={logic_edge} t_fall={logic_edge})
.model buffer d_buffer(rise_delay={refbuf_delay} fall_delay={refbuf_delay})
.model inverter d_inverter(rise_delay={logic_delay} fall_delay={logic_delay})
.model gate_and d_and(rise_delay={logic_delay} fall_delay={logic_delay})
.ends refbuf
