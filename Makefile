# custom-retimer-rx

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
export TMPDIR := /tmp

CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lane test pytest signoff pending plots pdn channel codes clean crossed jtol

all: lane

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# MAIN JOB
lane: $(VENV)/ready
	python3 benches/lane.py --corner $(CORNER)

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

# Link model at one corner: block simulations, the CTLE code, h1 and h2 by the margin at 1e-12, and the bathtub
codes: $(VENV)/ready
	python3 -m model.link --corner $(CORNER) --plot

# Jitter tolerance against frequency and the training trace on the model at one corner, outside CI
jtol: $(VENV)/ready
	python3 -m model.jtol --corner $(CORNER) --trace
