# Aitra logic: its two clocks, the crossings between them and the budgets of its ports.
# The architecture's Logic section sets the crossings: a two-flop synchroniser for the gate and for
# each bit of the reference's Johnson count into the divided domain, a toggle handshake that
# returns the count (held stable for many cycles before the toggle is seen), two-flop synchronisers
# for hi and lo, and the watchdog's asynchronous clear into the reference domain.

set ref_period 20.0
# The divided clock during the band search: the fastest band reads 1.16 GHz at ff on the drawn ring,
# about 97 MHz at N = 12, and the divider is checked to 1.3 GHz.
set div_period 9.09

create_clock -name ref_on -period $ref_period [get_ports ref_on]
create_clock -name div -period $div_period [get_ports div]
set_clock_uncertainty 0.2 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# CROSSINGS
# Each crossing lands on a synchroniser's first flop, or on a bus that a synchronised toggle reads
# many cycles later: the path is bounded to the faster clock's period with latency left out, and
# hold between the domains is not checked.
set_max_delay -ignore_clock_latency -from [get_clocks ref_on] -to [get_clocks div] $div_period
set_max_delay -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref_on] $div_period
set_false_path -hold -from [get_clocks ref_on] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_on]

# ASYNCHRONOUS INPUTS
# rst_n is synchronised in each domain; hi and lo come from the window comparators' latches at any
# phase and are synchronised.
set_false_path -from [get_ports {rst_n hi lo}]

# REGISTER PORT
# Synchronous to ref_on. reg_rdata is combinational from reg_addr, so the input and output budgets
# share one period: each takes 40% of it.
set register_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay [expr 0.4 * $ref_period] -clock ref_on $register_inputs
set_output_delay [expr 0.4 * $ref_period] -clock ref_on [get_ports {reg_rdata[*]}]

# ANALOG AND STATUS PINS
# The analog blocks act on these once a reference cycle, and the earliest that any needs its new
# value is the filter's slave phase, about 11 ns after the rising reference edge: half a period.
set analog_outputs [get_ports {pd preset hold bypass gate_en n[*] band[*] lock loss_of_lock no_band_fits bad_ratio state[*]}]
set_output_delay [expr 0.5 * $ref_period] -clock ref_on $analog_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# 5% on every delay at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
