FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME     = trim_logic
export DESIGN_NICKNAME = trim_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(RTL_DIR)/trim_logic.sv $(RTL_DIR)/trim_sar.sv $(RTL_DIR)/code_override.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# The post-CTS hook sources the constraints again once the tree is built,
# and SDC_FILE is no longer set at that stage.
export TRIM_SDC_FILE = $(SDC_FILE)

# The flow's own guess from the SDC gives 20, and ABC takes picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
# The slow library is characterised at 1.60 V and 100 C, below and above the
# macro's 1.62 V and 85 C, so the slow figures are pessimistic. The fast one is
# at -40 C and 1.95 V, a little below the 1.98 V maximum.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# TIMING REPAIR
# flow/run.sh writes the post-CTS hook, which sets the port delays again
# against the built tree and repairs timing only then.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WORK_HOME)/post_cts.tcl

# RUN
export OR_SEED   = 42
export NUM_CORES = 2
