.subckt wincomp vdd vss pd ref vctrl vmid iwin hi lo

* VMID, IWIN SINK AND THRESHOLDS
Nwindow vdd vss pd vctrl vmid iwin high_side low_side level_hi level_lo window

* DECISION
Nsense_ref sense_ref ref vdd vss sense
Nsense_pd sense_pd pd vdd vss sense
Ain [high_side low_side sense_ref sense_pd] [d_high_side d_low_side d_ref d_pd] bridge_in
Adecide d_ref d_decide decide_line
Ahigh d_high_side d_decide NULL d_pd d_hi NULL flop
Alow d_low_side d_decide NULL d_pd d_lo NULL flop

* OUTPUTS
Aout [d_hi d_lo] [level_hi level_lo] bridge_out
Ndrive_hi hi level_hi vdd vss driver
Ndrive_lo lo level_lo vdd vss driver

.model window window_sense v_mid={window_v_mid} delta={window_delta} offset_high={window_offset_high}
+ offset_low={window_offset_low} hysteresis={window_hysteresis}
.model sense rail_sense fraction=0.5
.model driver rail_driver rout={driver_rout}
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay={bridge_delay} fall_delay={bridge_delay})
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise={logic_edge} t_fall={logic_edge})
.model decide_line d_buffer(rise_delay={window_decide} fall_delay={window_decide} inertial_delay=false)
.model flop d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay}
+ rise_delay={bridge_delay} fall_delay={bridge_delay} ic=0)
.ends wincomp
