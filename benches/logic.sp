Aitra logic bench: the logic co-simulated around the phase-domain model

* Run from a folder that benches/logic.py has filled: logic_case.sp (model, parameters, overrides,
* stimulus, stop_time and step_time), the compiled models and aitra_logic_cosim.vvp.
.param detector_unwrap = 0
.include logic_case.sp

* MODEL
Xmodel temp shift run_level pd preset hold gate_en n4 n3 n2 n1 n0 band5 band4 band3 band2 band1
+ band0 ref_on div hi lo vctrl vreg phase aitra_model

* STIMULUS
Astimulus [rst_level write_level addr1_level addr0_level data7_level data6_level data5_level
+ data4_level data3_level data2_level data1_level data0_level]
+ [rst_n write addr1 addr0 data7 data6 data5 data4 data3 data2 data1 data0] stimulus_bridge

* DETECTOR RANGE
* The model's pump reads the error within half a period, while a tri-state detector pairs edges over
* a whole period. With detector_unwrap set, the reference moves by one period when the divided phase
* wraps after the loop closes, which is invisible to everything but the pump's pairing, so a closing
* error up to a period is pulled in as it would be. One wrap each way is taken up.
Bphase_low phase_low 0 V=-v(phase)
Awrap_sense [phase phase_low] [phase_high_now phase_low_now] wrap_bridge
Ahigh_late phase_high_now phase_high_late wrap_delay
Alow_late phase_low_now phase_low_late wrap_delay
Aup_data [phase_high_late wrapped_up] up_data wrap_or
Adown_data [phase_low_late wrapped_down] down_data wrap_or
Awrap_up up_data phase_low_now NULL preset wrapped_up NULL wrap_flop
Awrap_down down_data phase_high_now NULL preset wrapped_down NULL wrap_flop
Awrap_level [wrapped_up wrapped_down] [up_level down_level] level_bridge
Bshift shift 0 V=v(shift_base) + detector_unwrap * 20 * (v(up_level) - v(down_level))

* LOGIC
Alogic [data7 data6 data5 data4 data3 data2 data1 data0 addr1 addr0 write lo hi rst_n div ref_on]
+ [state3 state2 state1 state0 bad_ratio no_band_fits loss_of_lock lock band5 band4 band3 band2 band1
+ band0 n4 n3 n2 n1 n0 gate_en bypass hold preset pd] logic

.model logic d_cosim simulation="ivlng" sim_args=["aitra_logic_cosim.vvp"]
.model stimulus_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model wrap_bridge adc_bridge(in_low=0.3 in_high=0.3 rise_delay=1p fall_delay=1p)
.model wrap_delay d_buffer(rise_delay=1n fall_delay=1n)
.model wrap_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
.model wrap_or d_or(rise_delay=10p fall_delay=10p)
.model level_bridge dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

.options method=trap
.control
set num_threads=1
pre_osdi phase_pump.osdi
pre_osdi phase_ring.osdi
pre_osdi sampling_filter.osdi
pre_osdi supply_pole.osdi
pre_osdi window_trip.osdi
tran $&step_time $&stop_time
eprvcd ref_on div hi lo write pd preset hold bypass gate_en n4 n3 n2 n1 n0 band5 band4 band3 band2
+ band1 band0 lock loss_of_lock no_band_fits bad_ratio state3 state2 state1 state0 wrapped_up wrapped_down > logic.vcd
quit
.endc
.end
