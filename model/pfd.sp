.subckt pfd vdd vss ref div hold up dn

* INPUTS
Nsense_ref sense_ref ref vdd vss sense
Nsense_div sense_div div vdd vss sense
Nsense_hold sense_hold hold vdd vss sense
Ain [sense_ref sense_div sense_hold] [d_ref d_div d_hold] bridge_in

* TRI-STATE DETECTOR
Ahigh d_high pullup
Aup d_high d_ref NULL d_reset d_up d_up_n flop
Adown d_high d_div NULL d_reset d_dn d_dn_n flop
Aboth [d_up d_dn] d_both gate_and
Aclear [d_both d_hold] d_clear gate_or
Areset d_clear d_reset reset_line

* OUTPUTS
Aout [d_up d_dn] [level_up level_dn] bridge_out
Ndrive_up up level_up vdd vss driver
Ndrive_dn dn level_dn vdd vss driver

.model sense rail_sense fraction=0.5
.model driver rail_driver rout={driver_rout}
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay={bridge_delay} fall_delay={bridge_delay})
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise={logic_edge} t_fall={logic_edge})
.model pullup d_pullup(load=1f)
.model flop d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay}
+ rise_delay={bridge_delay} fall_delay={bridge_delay} ic=0)
.model gate_and d_and(rise_delay={logic_delay} fall_delay={logic_delay})
.model gate_or d_or(rise_delay={logic_delay} fall_delay={logic_delay})
.model reset_line d_buffer(rise_delay={pfd_reset_delay} fall_delay={logic_delay})
.ends pfd
