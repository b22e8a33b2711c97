.subckt aitra_model temp shift reference_run pd preset hold gate_en n4 n3 n2 n1 n0
+ band5 band4 band3 band2 band1 band0 ref div hi lo vctrl vreg phase

* REFERENCE AND QUADRATURE
* Reference edges fall on whole periods from the first one, and the two sines carry the same grid
* into the oscillator, which adds only the excess phase to it.
Vref_wave ref_wave 0 PULSE(0 1 {model_period - model_edge / 2} {model_edge} {model_edge}
+ {model_period / 2 - model_edge} {model_period})
Vcosine cosine 0 SIN(0 1 {model_f_ref} 0 0 90)
Vsine sine 0 SIN(0 1 {model_f_ref} 0 0 0)

* PUMP GATE
* An analog pulse rather than a gate, so that the solver lands on its edges and the charge it passes
* is exact on any time step.
Vpump pump_gate 0 PULSE(0 1 {model_period + pump_start - model_edge / 2} {model_edge} {model_edge}
+ {pump_window - model_edge} {model_period})

* REFERENCE STOP
* With reference_run low no reference edge comes out and the pump passes no charge. The grid runs on,
* so the reference comes back on its old phase.
Bref_running ref_running 0 V=v(ref_wave) * v(reference_run)
Bpump_running pump_running 0 V=v(pump_gate) * v(reference_run)
Aref [ref_running] [ref] bridge_in

* PHASE GENERATOR
Amaster_start ref master_start master_start
Amaster_end ref master_end master_end
Aslave_start ref slave_start slave_start
Aslave_end ref slave_end slave_end
Apreset [pd preset] filter_held gate_or
Arun filter_held run inverter
Amaster [master_start ~master_end run] master_on gate_and
Aslave [slave_start ~slave_end run] slave_on gate_and
Astop [pd hold] stopped gate_or

* DIGITAL TO LEVELS
Alevels [run master_on slave_on filter_held stopped] [run_level master_level slave_level
+ preset_level stop_level] bridge_out
Aratio [n4 n3 n2 n1 n0] [n4_level n3_level n2_level n1_level n0_level] bridge_out
Aband [band5 band4 band3 band2 band1 band0] [band5_level band4_level band3_level band2_level
+ band1_level band0_level] bridge_out

* DETECTOR AND FILTER
Npump phase slip cosine sine shift temp pump_running run_level vp 0 pump
Nfilter vp master vctrl vmid 0 master_level slave_level preset_level filter

* REGULATOR AND RING
Nregulator vctrl vreg 0 regulator
Nring vreg temp band5_level band4_level band3_level band2_level band1_level band0_level
+ n4_level n3_level n2_level n1_level n0_level stop_level cosine sine divided phase slip real_part imaginary_part
+ ring
Adivided [divided] [div] bridge_zero

* WINDOW COMPARATORS
Nwindow vctrl vmid temp hi_level lo_level high_side low_side 0 window
Asides [high_side low_side] [high_now low_now] bridge_in
Adecide ref decide decide
Ahigh high_now decide NULL pd hi NULL flop
Alow low_now decide NULL pd lo NULL flop
Aflags [hi lo] [hi_level lo_level] bridge_out

.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay={model_bridge_delay} fall_delay={model_bridge_delay})
.model bridge_zero adc_bridge(in_low=0 in_high=0 rise_delay={model_bridge_delay} fall_delay={model_bridge_delay})
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise={model_edge} t_fall={model_edge})
.model gate_and d_and(rise_delay={model_logic_delay} fall_delay={model_logic_delay})
.model gate_or d_or(rise_delay={model_logic_delay} fall_delay={model_logic_delay})
.model inverter d_inverter(rise_delay={model_logic_delay} fall_delay={model_logic_delay})
.model master_start d_buffer(rise_delay={filter_master_start} fall_delay={filter_master_start} inertial_delay=false)
.model master_end d_buffer(rise_delay={filter_master_end} fall_delay={filter_master_end} inertial_delay=false)
.model slave_start d_buffer(rise_delay={filter_slave_start} fall_delay={filter_slave_start} inertial_delay=false)
.model slave_end d_buffer(rise_delay={filter_slave_end} fall_delay={filter_slave_end} inertial_delay=false)
.model decide d_buffer(rise_delay={window_decide} fall_delay={window_decide} inertial_delay=false)
.model flop d_dff(clk_delay={model_logic_delay} set_delay={model_logic_delay} reset_delay={model_logic_delay}
+ rise_delay={model_bridge_delay} fall_delay={model_bridge_delay} ic=0)
.model pump phase_pump f_ref={model_f_ref} cp={filter_cp} kpd_cold={pump_kpd_cold} kpd_room={pump_kpd_room}
+ kpd_hot={pump_kpd_hot} mismatch={pump_mismatch}
+ offset={pump_offset} window={pump_window}
.model filter sampling_filter cp={filter_cp} cm={filter_cm} cs={filter_cs} ron={filter_ron}
.model regulator supply_pole pole={regulator_pole}
.model ring phase_ring f_ref={model_f_ref}
+ period_cold={ring_period_cold} period_room={ring_period_room} period_hot={ring_period_hot}
+ step5_cold={ring_step5_cold} step5_room={ring_step5_room} step5_hot={ring_step5_hot}
+ step4_cold={ring_step4_cold} step4_room={ring_step4_room} step4_hot={ring_step4_hot}
+ step3_cold={ring_step3_cold} step3_room={ring_step3_room} step3_hot={ring_step3_hot}
+ step2_cold={ring_step2_cold} step2_room={ring_step2_room} step2_hot={ring_step2_hot}
+ step1_cold={ring_step1_cold} step1_room={ring_step1_room} step1_hot={ring_step1_hot}
+ step0_cold={ring_step0_cold} step0_room={ring_step0_room} step0_hot={ring_step0_hot}
+ kv_cold={ring_kv_cold} kv_room={ring_kv_room} kv_hot={ring_kv_hot}
+ kv5_cold={ring_kv5_cold} kv5_room={ring_kv5_room} kv5_hot={ring_kv5_hot}
+ kv4_cold={ring_kv4_cold} kv4_room={ring_kv4_room} kv4_hot={ring_kv4_hot}
+ kv3_cold={ring_kv3_cold} kv3_room={ring_kv3_room} kv3_hot={ring_kv3_hot}
+ kv2_cold={ring_kv2_cold} kv2_room={ring_kv2_room} kv2_hot={ring_kv2_hot}
+ kv1_cold={ring_kv1_cold} kv1_room={ring_kv1_room} kv1_hot={ring_kv1_hot}
+ kv0_cold={ring_kv0_cold} kv0_room={ring_kv0_room} kv0_hot={ring_kv0_hot}
+ bend_cold={ring_bend_cold} bend_room={ring_bend_room} bend_hot={ring_bend_hot}
+ vmid_cold={vmid_cold} vmid_room={vmid_room} vmid_hot={vmid_hot}
.model window window_trip vmid_cold={vmid_cold} vmid_room={vmid_room} vmid_hot={vmid_hot}
+ trip_high={window_trip_high} trip_low={window_trip_low} hysteresis={window_hysteresis}
.ends aitra_model
