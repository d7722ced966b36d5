FLOW_HOME ?= /opt/orfs/flow
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
RUN ?= $(ROOT)/build/flow/run
RX_TIMING_DIR ?= $(RUN)/timing
PYTHON_EXE ?= python3

ORFS = $(MAKE) --no-print-directory -C $(RUN) -f $(FLOW_HOME)/Makefile \
       DESIGN_CONFIG=$(ROOT)/flow/config.mk WORK_HOME=$(RUN) FLOW_HOME=$(FLOW_HOME)

export TMPDIR = /tmp
export RX_TIMING_DIR

# Idle OpenMP threads sleep rather than spin, because spinning counts as CPU time. Global placement
# gives the same result either way.
export OMP_WAIT_POLICY = PASSIVE

.PHONY: all synth timing plot clean

all:
	mkdir -p $(RUN)
	$(ORFS) finish

synth:
	mkdir -p $(RUN)
	$(ORFS) synth

# The routed design at one Liberty corner (RX_CORNER = slow or fast) in a session of its own
timing:
	mkdir -p $(RX_TIMING_DIR)
	RX_CORNER=$(RX_CORNER) $(ORFS) run RUN_SCRIPT=$(ROOT)/flow/timing.tcl RUN_LOG_NAME_STEM=7_timing_$(RX_CORNER)

# klayout is in the kit's Python, the palette step in the project's
plot:
	$(PYTHON_EXE) $(ROOT)/flow/plot_layout.py $(RUN)/results/asap7/rx_core/base $(ROOT)/doc/plots/flow_layout.png
	cd $(ROOT) && python3 -c 'from model.plots import quantised; quantised("doc/plots/flow_layout.png")'

clean:
	rm -rf $(RUN)
