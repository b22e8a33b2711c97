.subckt divider vdd vss n4 n3 n2 n1 n0 hold div_in div

* INPUTS
Nsense_n4 sense_n4 n4 vdd vss sense
Nsense_n3 sense_n3 n3 vdd vss sense
Nsense_n2 sense_n2 n2 vdd vss sense
Nsense_n1 sense_n1 n1 vdd vss sense
Nsense_n0 sense_n0 n0 vdd vss sense
Nsense_hold sense_hold hold vdd vss sense
Nsense_div_in sense_div_in div_in vdd vss sense
Ain [sense_n4 sense_n3 sense_n2 sense_n1 sense_n0 sense_hold sense_div_in] [d_n4 d_n3 d_n2 d_n1 d_n0 d_hold d_clock] bridge_in

* TERMINAL COUNT AND LOAD
Aterminal [q0 ~q1 ~q2 ~q3 ~q4] d_terminal gate_and
Aload [d_terminal d_hold] d_load gate_or

* DECREMENT
Azero2 [~q0 ~q1] zero2 gate_and
Azero3 [~q0 ~q1 ~q2] zero3 gate_and
Azero4 [~q0 ~q1 ~q2 ~q3] zero4 gate_and
Adecrement1 [q1 ~q0] decrement1 gate_xor
Adecrement2 [q2 zero2] decrement2 gate_xor
Adecrement3 [q3 zero3] decrement3 gate_xor
Adecrement4 [q4 zero4] decrement4 gate_xor

* LOAD SELECT
Aloaded0 [d_load d_n0] loaded0 gate_and
Acounted0 [~d_load ~q0] counted0 gate_and
Anext0 [loaded0 counted0] next0 gate_or
Aloaded1 [d_load d_n1] loaded1 gate_and
Acounted1 [~d_load decrement1] counted1 gate_and
Anext1 [loaded1 counted1] next1 gate_or
Aloaded2 [d_load d_n2] loaded2 gate_and
Acounted2 [~d_load decrement2] counted2 gate_and
Anext2 [loaded2 counted2] next2 gate_or
Aloaded3 [d_load d_n3] loaded3 gate_and
Acounted3 [~d_load decrement3] counted3 gate_and
Anext3 [loaded3 counted3] next3 gate_or
Aloaded4 [d_load d_n4] loaded4 gate_and
Acounted4 [~d_load decrement4] counted4 gate_and
Anext4 [loaded4 counted4] next4 gate_or

* COUNT REGISTER
Acount0 next0 d_clock NULL NULL q0 NULL count0
Acount1 next1 d_clock NULL NULL q1 NULL count1
Acount2 next2 d_clock NULL NULL q2 NULL count2
Acount3 next3 d_clock NULL NULL q3 NULL count3
Acount4 next4 d_clock NULL NULL q4 NULL count4

* OUTPUT
* div is high while the count is 8 or more, a duty cycle of 42 to 56% for N = 12 to 16
Aupper [next3 next4] d_upper gate_or
Aoutput d_upper d_clock NULL NULL d_div NULL output_flop
Aout [d_div] [level] bridge_out
Ndrive div level vdd vss driver

.model sense rail_sense fraction=0.5
.model driver rail_driver rout={driver_rout}
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay={bridge_delay} fall_delay={bridge_delay})
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise={logic_edge} t_fall={logic_edge})
.model gate_and d_and(rise_delay={logic_delay} fall_delay={logic_delay})
.model gate_or d_or(rise_delay={logic_delay} fall_delay={logic_delay})
.model gate_xor d_xor(rise_delay={logic_delay} fall_delay={logic_delay})
.model count0 d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay}
+ rise_delay={bridge_delay} fall_delay={bridge_delay} ic={floor(divider_start/1) - 2*floor(divider_start/2)})
.model count1 d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay}
+ rise_delay={bridge_delay} fall_delay={bridge_delay} ic={floor(divider_start/2) - 2*floor(divider_start/4)})
.model count2 d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay}
+ rise_delay={bridge_delay} fall_delay={bridge_delay} ic={floor(divider_start/4) - 2*floor(divider_start/8)})
.model count3 d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay}
+ rise_delay={bridge_delay} fall_delay={bridge_delay} ic={floor(divider_start/8) - 2*floor(divider_start/16)})
.model count4 d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay}
+ rise_delay={bridge_delay} fall_delay={bridge_delay} ic={floor(divider_start/16) - 2*floor(divider_start/32)})
.model output_flop d_dff(clk_delay={flop_delay} set_delay={flop_delay} reset_delay={flop_delay}
+ rise_delay={bridge_delay} fall_delay={bridge_delay} ic={min(1, floor(divider_start/8))})
.ends divider
