# RUNS
[[run]]
name = "sequence"
corner = "tt"
stop_us = 103.5
writes = [
  {event = "ratio_in_pd", at_us = 0.4, register = "RATIO", data = 13},
  {event = "bad_ratio_in_pd", at_us = 0.5, register = "RATIO", data = 20},
  {event = "bypass_in_pd", at_us = 0.6, register = "CTRL", data = 6},  # enable 1, bypass 2, power_down 4, restart 8
  {event = "start_n13", at_us = 1.0, register = "CTRL", data = 1},
  {event = "ratio_n14", at_us = 17.0, register = "RATIO", data = 14},
  {event = "ratio_n15", at_us = 33.0, register = "RATIO", data = 15},
  {event = "ratio_n16", at_us = 49.0, register = "RATIO", data = 16},
  {event = "ratio_n12", at_us = 65.0, register = "RATIO", data = 12},
  {event = "restart", at_us = 81.0, register = "CTRL", data = 9},
  {event = "clear_loss", at_us = 102.0, register = "STATUS", data = 2},
  {event = "power_down", at_us = 102.5, register = "CTRL", data = 5},
]
reference_stops = [{event = "reference_stop", at_us = 97.0, length_us = 0.4}]
shift = [[0.0, 0.0], [97.2, -8.0]]  # a reference that stops need not come back on its old phase
detector_unwrap = true  # the return overshoots past half a period at N = 12

[[run]]
name = "no_band"
corner = "tt"
stop_us = 16.0
ring_scale = 1.6  # code 0 near 690 MHz at V_mid with the centred ring, so no band reaches 800 MHz
writes = [
  {event = "start", at_us = 0.4, register = "CTRL", data = 1},
  {event = "bypass", at_us = 14.5, register = "CTRL", data = 3},
]

[[run]]
name = "no_band_fast"
corner = "tt"
stop_us = 16.0
ring_scale = 0.45  # code 63 near 1 GHz at V_mid, so no band comes down to 800 MHz
writes = [
  {event = "start", at_us = 0.4, register = "CTRL", data = 1},
  {event = "bypass", at_us = 14.5, register = "CTRL", data = 3},
]

[[run]]
name = "narrow"
corner = "ss"
stop_us = 40.0
window_narrowing_mv = 1.5  # the window_trip limit
lowest_kpd = true
temperature = [[0.0, 27.0], [16.0, 27.0], [36.0, 125.0]]
writes = [{event = "start", at_us = 0.4, register = "CTRL", data = 1}]

[[run]]
name = "search_gap"
corner = "tt"
stop_us = 48.4
temperature = [[0.0, -40.0]]  # the fastest ring, so that the watchdog fires within an 80 ns stop
writes = [
  {event = "start_n12", at_us = 0.3, register = "RATIO", data = 12},
  {event = "start_gate", at_us = 0.4, register = "CTRL", data = 1},
  {event = "restart_gate_end", at_us = 16.4, register = "CTRL", data = 9},
  {event = "clear_gate_end", at_us = 16.6, register = "STATUS", data = 2},
  {event = "restart_count", at_us = 32.4, register = "CTRL", data = 9},
  {event = "clear_count", at_us = 32.6, register = "STATUS", data = 2},
]
reference_stops = [
  {event = "stop_gate", at_us = 2.2, length_us = 0.08},        # halfway through the first gate
  {event = "stop_gate_end", at_us = 18.76, length_us = 0.08},  # over the first gate's last edge
  {event = "stop_count", at_us = 34.82, length_us = 0.08},     # while the first count returns
]

[[run]]
name = "closing"
corner = "ss"
stop_us = 80.4
ratio = 16
code_zero_slow_pct = 0.5
detector_unwrap = true
shift = [[0.0, -18.0], [16.7, -9.0], [32.7, 0.0], [48.7, 9.0], [64.7, 18.0]]
writes = [
  {event = "start_early", at_us = 0.4, register = "CTRL", data = 1},
  {event = "restart_half_early", at_us = 16.4, register = "CTRL", data = 9},
  {event = "clear_half_early", at_us = 16.6, register = "STATUS", data = 2},
  {event = "restart_on_time", at_us = 32.4, register = "CTRL", data = 9},
  {event = "clear_on_time", at_us = 32.6, register = "STATUS", data = 2},
  {event = "restart_half_late", at_us = 48.4, register = "CTRL", data = 9},
  {event = "clear_half_late", at_us = 48.6, register = "STATUS", data = 2},
  {event = "restart_late", at_us = 64.4, register = "CTRL", data = 9},
  {event = "clear_late", at_us = 64.6, register = "STATUS", data = 2},
]

# CASES
[[case]]
name = "register_write_in_pd"
run = "sequence"
check = "register_write_in_pd"
events = ["ratio_in_pd", "bad_ratio_in_pd", "bypass_in_pd", "start_n13"]

[[case]]
name = "search_lock_n13"
run = "sequence"
check = "search_lock"
ratio = 13
events = ["start_n13", "ratio_n14"]

[[case]]
name = "search_lock_n14"
run = "sequence"
check = "search_lock"
ratio = 14
events = ["ratio_n14", "ratio_n15"]

[[case]]
name = "search_lock_n15"
run = "sequence"
check = "search_lock"
ratio = 15
events = ["ratio_n15", "ratio_n16"]

[[case]]
name = "search_lock_n16"
run = "sequence"
check = "search_lock"
ratio = 16
events = ["ratio_n16", "ratio_n12"]

[[case]]
name = "search_lock_n12"
run = "sequence"
check = "search_lock"
ratio = 12
events = ["ratio_n12", "restart"]

[[case]]
name = "ratio_write_locked"
run = "sequence"
check = "commanded_change"
ratio = 12
events = ["ratio_n12", "restart"]

[[case]]
name = "restart_locked"
run = "sequence"
check = "commanded_change"
ratio = 12
events = ["restart", "reference_stop"]

[[case]]
name = "reference_stop"
run = "sequence"
check = "reference_stop"
events = ["reference_stop", "clear_loss"]

[[case]]
name = "power_down_from_lock"
run = "sequence"
check = "power_down"
events = ["clear_loss", "power_down"]

[[case]]
name = "no_band_fits"
run = "no_band"
check = "no_band_fits"
ratio = 16
code = 0
events = ["start", "bypass"]

[[case]]
name = "no_band_fits_fast"
run = "no_band_fast"
check = "no_band_fits"
ratio = 16
code = 63
events = ["start", "bypass"]

[[case]]
name = "window_narrowed_slow"
run = "narrow"
check = "no_toggling"
ratio = 16
events = ["start"]

[[case]]
name = "search_reference_stop"
run = "search_gap"
check = "search_gap"
ratio = 12
events = ["start_gate", "restart_gate_end", "restart_count"]
stops = ["stop_gate", "stop_gate_end", "stop_count"]

[[case]]
name = "closing_phase_slow"
run = "closing"
check = "closing_phase"
ratio = 16
events = ["start_early", "restart_half_early", "restart_on_time", "restart_half_late", "restart_late"]
