# Aitra logic through OpenROAD-flow-scripts' stock flow on sky130hd (run by flow/flow.py, which sets
# AITRA_ROOT in the environment, and WORK_HOME and NUM_CORES on the command line).
export DESIGN_NAME = aitra_logic
export DESIGN_NICKNAME = aitra
export PLATFORM = sky130hd

export VERILOG_FILES = $(AITRA_ROOT)/rtl/aitra_sync.sv $(AITRA_ROOT)/rtl/aitra_reset_sync.sv \
                       $(AITRA_ROOT)/rtl/aitra_divided.sv $(AITRA_ROOT)/rtl/aitra_logic.sv
export SDC_FILE = $(AITRA_ROOT)/flow/constraint.sdc
# The stock front end refuses the return statement of the band search's function
export SYNTH_HDL_FRONTEND = slang

# Timed and repaired at the kit's slowest and fastest views of the hd cells; it has no 125 C view
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 600 cells: a small core at 40% so that routing is easy
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
export OR_SEED = 1
