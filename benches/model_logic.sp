* Aitra phase-domain model closed by the logic through d_cosim: cold start, then a temperature ramp

.param ratio = 16
.param temperature = 27
.param ramp_start = 1
.param ramp_time = 100u
.param temp_high = 125
.param stop = 20u
.include ../model/params_tt.sp
.include ../model/aitra_model.sp

* CONDITIONS
Vtemp temp 0 PWL(0 {temperature} {ramp_start} {temperature} {ramp_start + ramp_time / 2} {temp_high}
+ {ramp_start + ramp_time} {temperature})
Vshift shift 0 0
Vreference reference_run 0 1

* REGISTER WRITES
* Reset is released at 50 ns. RATIO is written in the fifth cycle and CTRL (enable, power_down cleared)
* in the seventh, each held for one cycle and changed halfway between reference edges.
Vrst rst_level 0 PWL(0 0 50n 0 50.01n 1)
Vwrite write_level 0 PWL(0 0 90n 0 90.01n 1 110n 1 110.01n 0 130n 0 130.01n 1 150n 1 150.01n 0)
Vaddr1 addr1_level 0 0
Vaddr0 addr0_level 0 PWL(0 0 90n 0 90.01n 1 110n 1 110.01n 0)
Vdata7 data7_level 0 PWL(0 0 90n 0 90.01n {floor(ratio / 128) - 2 * floor(ratio / 256)} 130n {floor(ratio / 128) - 2 * floor(ratio / 256)} 130.01n 0 150n 0 150.01n 0)
Vdata6 data6_level 0 PWL(0 0 90n 0 90.01n {floor(ratio / 64) - 2 * floor(ratio / 128)} 130n {floor(ratio / 64) - 2 * floor(ratio / 128)} 130.01n 0 150n 0 150.01n 0)
Vdata5 data5_level 0 PWL(0 0 90n 0 90.01n {floor(ratio / 32) - 2 * floor(ratio / 64)} 130n {floor(ratio / 32) - 2 * floor(ratio / 64)} 130.01n 0 150n 0 150.01n 0)
Vdata4 data4_level 0 PWL(0 0 90n 0 90.01n {floor(ratio / 16) - 2 * floor(ratio / 32)} 130n {floor(ratio / 16) - 2 * floor(ratio / 32)} 130.01n 0 150n 0 150.01n 0)
Vdata3 data3_level 0 PWL(0 0 90n 0 90.01n {floor(ratio / 8) - 2 * floor(ratio / 16)} 130n {floor(ratio / 8) - 2 * floor(ratio / 16)} 130.01n 0 150n 0 150.01n 0)
Vdata2 data2_level 0 PWL(0 0 90n 0 90.01n {floor(ratio / 4) - 2 * floor(ratio / 8)} 130n {floor(ratio / 4) - 2 * floor(ratio / 8)} 130.01n 0 150n 0 150.01n 0)
Vdata1 data1_level 0 PWL(0 0 90n 0 90.01n {floor(ratio / 2) - 2 * floor(ratio / 4)} 130n {floor(ratio / 2) - 2 * floor(ratio / 4)} 130.01n 0 150n 0 150.01n 0)
Vdata0 data0_level 0 PWL(0 0 90n 0 90.01n {floor(ratio / 1) - 2 * floor(ratio / 2)} 130n {floor(ratio / 1) - 2 * floor(ratio / 2)} 130.01n 1 150n 1 150.01n 0)
Aregister [rst_level write_level addr1_level addr0_level data7_level data6_level data5_level data4_level
+ data3_level data2_level data1_level data0_level] [rst_n write addr1 addr0 data7 data6 data5 data4 data3 data2
+ data1 data0] levels
.model levels adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* LOGIC
Alogic [data7 data6 data5 data4 data3 data2 data1 data0 addr1 addr0 write lo hi rst_n div ref]
+ [state3 state2 state1 state0 bad_ratio no_band_fits loss_of_lock lock band5 band4 band3 band2 band1 band0
+ n4 n3 n2 n1 n0 gate_en bypass hold preset pd] logic
.model logic d_cosim simulation="ivlng" sim_args=["../build/model/logic.vvp"]

* LOOP
Xmodel temp shift reference_run pd preset hold gate_en n4 n3 n2 n1 n0 band5 band4 band3 band2 band1 band0
+ ref div hi lo vctrl vreg phase aitra_model
.ic v(xmodel.real_part)=1 v(xmodel.imaginary_part)=0

* RECORD
Aflags [lock loss_of_lock no_band_fits band5 band4 band3 band2 band1 band0]
+ [lock_v loss_v none_v band5_v band4_v band3_v band2_v band1_v band0_v] record
.model record dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

.options method=trap
.tran 0.1n {stop} 0 1n uic
.control
pre_osdi ../build/model/phase_ring.osdi
pre_osdi ../build/model/phase_pump.osdi
pre_osdi ../build/model/supply_pole.osdi
pre_osdi ../build/model/window_trip.osdi
pre_osdi ../build/model/sampling_filter.osdi
set num_threads=1
run
wrdata model_logic.txt v(phase) v(shift) v(temp) v(lock_v) v(loss_v) v(none_v) v(vctrl) v(band5_v) v(band4_v) v(band3_v) v(band2_v) v(band1_v) v(band0_v)
.endc
.end
