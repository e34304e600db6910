FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = wctl
export DESIGN_NICKNAME = wctl
export PLATFORM = ihp-sg13g2

# The flow places the netlist that the whole circuit simulates, mapped by rtl/wctl.tcl,
# so its own synthesis is skipped.
export VERILOG_FILES = $(FLOW_ROOT)/rtl/wctl.sv
export SYNTH_NETLIST_FILES = $(FLOW_ROOT)/build/rtl/wctl_mapped.v
export SDC_FILE = $(FLOW_ROOT)/flow/wctl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The stock power grid needs a core wider than 53.6 um for its TopMetal straps.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# The Liberty fanout limit of 8 also binds the clock tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export NUM_CORES = 2

# LVS would follow the final GDS here, but the flow's lvs target fails as installed,
# so it is not run.
