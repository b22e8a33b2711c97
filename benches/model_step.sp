* Aitra phase-domain model: band forced, loop closed from its static point, reference step

.param ratio = 16
.param band = 21
.param temperature = 27
.param step_ns = 0.1
.param step_at = 1.195u
.param stop = 3u
.param vstart = 1.42
.param real_start = 1
.param imaginary_start = 0
.param vmid_start = 1.42
.include ../model/params_tt.sp
.include ../model/aitra_model.sp

* CONDITIONS
Vtemp temp 0 {temperature}
Vshift shift 0 PWL(0 0 {step_at} 0 {step_at + 10p} {step_ns})
Vreference reference_run 0 1

* LOGIC LEVELS
Vpd pd_level 0 0
Vpreset preset_level 0 0
Vhold hold_level 0 0
Vgate gate_level 0 1
Vn4 n4_level 0 {floor(ratio / 16) - 2 * floor(ratio / 32)}
Vn3 n3_level 0 {floor(ratio / 8) - 2 * floor(ratio / 16)}
Vn2 n2_level 0 {floor(ratio / 4) - 2 * floor(ratio / 8)}
Vn1 n1_level 0 {floor(ratio / 2) - 2 * floor(ratio / 4)}
Vn0 n0_level 0 {ratio - 2 * floor(ratio / 2)}
Vb5 band5_level 0 {floor(band / 32) - 2 * floor(band / 64)}
Vb4 band4_level 0 {floor(band / 16) - 2 * floor(band / 32)}
Vb3 band3_level 0 {floor(band / 8) - 2 * floor(band / 16)}
Vb2 band2_level 0 {floor(band / 4) - 2 * floor(band / 8)}
Vb1 band1_level 0 {floor(band / 2) - 2 * floor(band / 4)}
Vb0 band0_level 0 {band - 2 * floor(band / 2)}
Alogic [pd_level preset_level hold_level gate_level n4_level n3_level n2_level n1_level n0_level
+ band5_level band4_level band3_level band2_level band1_level band0_level]
+ [pd preset hold gate_en n4 n3 n2 n1 n0 band5 band4 band3 band2 band1 band0] levels
.model levels adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* LOOP
Xmodel temp shift reference_run pd preset hold gate_en n4 n3 n2 n1 n0 band5 band4 band3 band2 band1 band0
+ ref div hi lo vctrl vreg phase aitra_model

* The loop starts at its static point: phasor at the static phase, filter and supply at the static control voltage.
.ic v(xmodel.real_part)={real_start} v(xmodel.imaginary_part)={imaginary_start}
+ v(vctrl)={vstart} v(xmodel.master)={vstart} v(vreg)={vstart} v(xmodel.vp)={vmid_start}

.options method=trap reltol=1e-5
.tran 0.1n {stop} 0 0.5n uic
.control
pre_osdi ../build/model/phase_ring.osdi
pre_osdi ../build/model/phase_pump.osdi
pre_osdi ../build/model/supply_pole.osdi
pre_osdi ../build/model/window_trip.osdi
pre_osdi ../build/model/sampling_filter.osdi
set num_threads=1
run
wrdata model_step.txt v(phase) v(shift) v(vctrl) v(vreg)
.endc
.end
