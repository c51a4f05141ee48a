export DESIGN_NAME = sprig_ready
export DESIGN_NICKNAME = sprig_ready
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sprig_ready.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sprig_ready.sdc
export SYNTH_HDL_FRONTEND = slang

# SLOW_LIB_FILES and FAST_LIB_FILES come from flow/run.sh, which times the same files after routing
export CORNERS = slow fast

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.50

export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1
