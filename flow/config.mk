export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/sequencer.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
# SLOW_LIB_FILES and FAST_LIB_FILES come from scripts/flow_sequencer.sh, which times the same two alone.
export CORNERS = slow fast

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/post_cts.tcl
