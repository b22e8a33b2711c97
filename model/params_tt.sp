* LOGIC TIMING
.param logic_delay = 20p
.param flop_delay = 50p
.param bridge_delay = 1p
.param logic_edge = 10p
.param driver_rout = 100

* REFERENCE BUFFER
.param refbuf_delay = 150p
.param refbuf_cin = 20f

* DETECTOR AND PUMP
.param pfd_reset_delay = 150p
.param chargepump_icp = 22.5u           ; Kpd 9 mV/ns on filter_cp
.param chargepump_window_share = 0.25

* SAMPLING FILTER
.param filter_cp = 2.5p
.param filter_cm = 0.83p
.param filter_cs = 0.28p
.param filter_ron = 300
.param filter_master_start = 3.3n
.param filter_master_end = 9.7n
.param filter_slave_start = 10.3n
.param filter_slave_end = 16.7n

* REGULATOR
.param regulator_gm = 35.9u             ; 40 MHz with the vco pass device below
.param regulator_cgate = 1p
.param regulator_gain = 1e4

* OSCILLATOR
.param vco_pass_gm = 10m
.param vco_pass_vt = 0.4
.param vco_ring_g = 1.4286m             ; 2 mA at 1.4 V
.param vco_ring_c = 0.5p
.param vco_v_mid = 1.4
.param vco_f_zero = 1.05828e9           ; 700 MHz at code 32
.param vco_w5 = 0.413319
.param vco_w4 = 0.20666
.param vco_w3 = 0.10333
.param vco_w2 = 0.051665
.param vco_w1 = 0.025832
.param vco_w0 = 0.012916
.param vco_kv_zero = 1.1
.param vco_kv5 = 0
.param vco_kv4 = 0
.param vco_kv3 = 0
.param vco_kv2 = 0
.param vco_kv1 = 0
.param vco_kv0 = 0
.param vco_average = 0.3n
.param vco_init_phase = 0

* LEVEL SHIFTER AND DIVIDER
.param levelshift_delay = 60p
.param divider_start = 16              ; count at t = 0, N for a first edge N cycles in

* WINDOW COMPARATORS
.param window_v_mid = 1.4
.param window_delta = 12m
.param window_offset_high = 0
.param window_offset_low = 0
.param window_hysteresis = 1.5m
.param window_decide = 17n

* OUTPUT BUFFER
.param outbuf_delay = 40p
.param outbuf_rout = 200
