.subckt vco vdd vss gate vreg band5 band4 band3 band2 band1 band0 ring

* PASS DEVICE AND FREQUENCY LAW
Nsupply vdd vss gate vreg band5 band4 band3 band2 band1 band0 fcontrol supply

* EDGES
Aring fcontrol d_ring oscillator
Aout [d_ring] [level_ring] bridge_out
Ndrive ring level_ring vreg vss driver

.model supply ring_supply pass_gm={vco_pass_gm} pass_vt={vco_pass_vt} ring_g={vco_ring_g} ring_c={vco_ring_c}
+ f_zero={vco_f_zero} w5={vco_w5} w4={vco_w4} w3={vco_w3} w2={vco_w2} w1={vco_w1} w0={vco_w0}
+ kv_zero={vco_kv_zero} kv5={vco_kv5} kv4={vco_kv4} kv3={vco_kv3} kv2={vco_kv2} kv1={vco_kv1} kv0={vco_kv0}
+ v_mid={vco_v_mid} scale=1e-9 average={vco_average}
.model oscillator d_osc(cntl_array=[0.1 10] freq_array=[0.1e9 10e9] duty_cycle=0.5 init_phase={vco_init_phase}
+ rise_delay={bridge_delay} fall_delay={bridge_delay})
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise={logic_edge} t_fall={logic_edge})
.model driver rail_driver rout={driver_rout}
.ends vco
