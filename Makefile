# custom-retimer-rx

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
export TMPDIR := /tmp

CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lane lane-dfe test pytest signoff pending plots pdn channel codes clean crossed jtol view-1x margins

all: lane

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# MAIN JOB
lane: $(VENV)/ready
	python3 benches/lane.py --corner $(CORNER)

# The lane with the CTLE set lower, so that both DFE taps carry data, at ss where its rows are
lane-dfe: $(VENV)/ready
	python3 benches/lane.py --corner ss --setting dfe

# TESTS AND SIGN-OFF
# The unit tests run beside sign-off, whose longest run sets the wall time.
test: $(VENV)/ready
	@$(MAKE) --no-print-directory -j2 pytest signoff
	@$(MAKE) --no-print-directory pending

pytest: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "== signoff/pending: figures and parts not met yet =="
	@cat signoff/pending

# BENCHES
bench-%: $(VENV)/ready
	python3 -m model.run benches/$*.sp --corner $(CORNER)

pdn: bench-pdn

# Each block's shortest bench at the crossed corners, outside CI (make crossed CROSSED="--block rx_div")
crossed: $(VENV)/ready
	python3 -m model.crossed $(CROSSED)

channel: $(VENV)/ready
	python3 -m model.channel --plot

plots: $(VENV)/ready
	python3 -m model.channel --plot
	python3 -m model.pdn --plot

clean:
	rm -rf build/run build/lane build/signoff build/channel

# Link model at one corner: block simulations, the CTLE code, h1 and h2, rx_core trained on the model, and
# the bathtub with the margin at 1e-12 read at the locked phase
codes: $(VENV)/ready
	python3 -m model.link --corner $(CORNER) --lock --plot

# Jitter tolerance against frequency and the training trace on the model at one corner, outside CI
jtol: $(VENV)/ready
	python3 -m model.jtol --corner $(CORNER) --trace

# Eye scan of the seeded transistor lane at tt, outside CI: one lane run a monitor phase, five at once
# (4.8 CPU hours, an hour of wall time). The codes come from the last `make lane` at tt when it left
# them, else from training.
.PHONY: eyescan
eyescan: $(VENV)/ready
	python3 benches/eyescan.py --corner tt --reuse build/lane/tt --plot doc/plots/eye_scan_tt.png

# WIRE-LOAD VIEWS
# Sign-off's benches on the 1x view of the DFE slicer block, outside CI. The figures are kept in
# build/views/1x whatever the verdict, because a margin lost at 1x is a figure, not a stop.
view-1x: $(VENV)/ready
	@rm -rf build/views/1x
	-RX_WIRE_VIEW=1x signoff run signoff/rx.toml --only spec
	@mkdir -p build/views && cp -r build/signoff/rx/spec build/views/1x

# Margins at both views: the 1x run above against the sign-off run of the doubled view in build/signoff
margins: $(VENV)/ready
	python3 -m model.margins build/views/1x build/signoff/rx/spec

# LOGIC FLOW
# rx_core through the kit's stock OpenROAD flow and timed at the slow and fast Liberty corners, in build/flow
.PHONY: flow flow-plot
flow: $(VENV)/ready
	python3 benches/flow.py

flow-plot:
	$(MAKE) --no-print-directory -f flow/Makefile plot RUN=$(CURDIR)/build/flow/run
