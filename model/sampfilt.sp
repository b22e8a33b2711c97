.subckt sampfilt vdd vss pd preset ref vmid vp vctrl

* INPUTS
Nsense_ref sense_ref ref vdd vss sense
Nsense_pd sense_pd pd vdd vss sense
Nsense_preset sense_preset preset vdd vss sense
Ain [sense_ref sense_pd sense_preset] [d_ref d_pd d_preset] bridge_in

* PHASE GENERATOR
Amaster_start d_ref d_master_start master_start
Amaster_end d_ref d_master_end master_end
Aslave_start d_ref d_slave_start slave_start
Aslave_end d_ref d_slave_end slave_end
Ahold [d_pd d_preset] d_hold gate_or
Arun d_hold d_run inverter
Amaster [d_master_start ~d_master_end d_run] d_master gate_and
Aslave [d_slave_start ~d_slave_end d_run] d_slave gate_and

* CAPACITORS AND SWITCHES
Aout [d_master d_slave d_hold] [master_on slave_on preset_on] bridge_out
Nfilter vp master vctrl vmid vss master_on slave_on preset_on filter

.model sense rail_sense fraction=0.5
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay={bridge_delay} fall_delay={bridge_delay})
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise={logic_edge} t_fall={logic_edge})
.model master_start d_buffer(rise_delay={filter_master_start} fall_delay={filter_master_start} inertial_delay=false)
.model master_end d_buffer(rise_delay={filter_master_end} fall_delay={filter_master_end} inertial_delay=false)
.model slave_start d_buffer(rise_delay={filter_slave_start} fall_delay={filter_slave_start} inertial_delay=false)
.model slave_end d_buffer(rise_delay={filter_slave_end} fall_delay={filter_slave_end} inertial_delay=false)
.model gate_and d_and(rise_delay={logic_delay} fall_delay={logic_delay})
.model gate_or d_or(rise_delay={logic_delay} fall_delay={logic_delay})
.model inverter d_inverter(rise_delay={logic_delay} fall_delay={logic_delay})
.model filter sampling_filter cp={filter_cp} cm={filter_cm} cs={filter_cs} ron={filter_ron}
.ends sampfilt
