export RX_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export PLATFORM        = asap7
export DESIGN_NAME     = rx_core
export DESIGN_NICKNAME = rx_core

# SOURCES
# rx_clock_buffer is the word clock buffer as a kit cell, which rx_gearbox instantiates in synthesis only
export VERILOG_FILES      = $(sort $(wildcard $(RX_ROOT)/rtl/*.sv)) $(RX_ROOT)/flow/rx_clock_buffer.v
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(RX_ROOT)/flow/constraints.sdc

# The kit's full-adder map gives ripple carries, too slow for the CDR's sums at 2 GHz, so the
# adders are left to ABC.
export ADDER_MAP_FILE :=

# The stages after synthesis unset SDC_FILE, so the repair after the clock tree reads it under this name.
export RX_SDC_FILE        = $(RX_ROOT)/flow/constraints.sdc

# CELLS
# RVT cells alone miss the CDR's vote and step paths at the slow corner, so synthesis and repair may
# take SLVT cells too. LVT is not needed for timing and is left out, because each flavour adds ten
# Liberty files to every step and its cells to the router's pin access.
export ASAP7_USE_VT = RVT SLVT

# CORNERS
# Synthesis maps at the slow corner; placement, tree and routing repair both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.60

# TIMING REPAIR
export HOLD_SLACK_MARGIN      = 15
export SETUP_SLACK_MARGIN     = 10
export PRE_FLOORPLAN_TCL      = $(RX_ROOT)/flow/keep_clock_buffer.tcl
export POST_PDN_TCL           = $(RX_ROOT)/flow/connect_clock_buffer.tcl

# The clocks are balanced after the tree is built and before the repair, which therefore runs in
# the hook rather than in the flow's own step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RX_ROOT)/flow/post_cts.tcl

# ROUTING
# The detailed router takes the pin access points that global routing has stored, rather than
# computing them a second time. The other arguments are the flow's defaults.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1 -no_pin_access

# REPORTS
# No row reads the flow's own metrics, so their reports after each step are not run.
export SKIP_REPORT_METRICS = 1

# The kit's M8 and M9 have no resistance, which stops the flow's drop analysis, so none is run.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# RUN
# Sign-off reaches the flow's rows after the lanes' and the block benches', so it starts as the lanes
# end and takes eight threads. A run beside other jobs sets NUM_CORES in the environment.
export NUM_CORES ?= 8
export OR_SEED   = 7
