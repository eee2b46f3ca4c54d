# BOOSH track-and-hold: simulation, project tests and sign-off

SHELL := /bin/bash
CONFIG := signoff/boosh.toml
VENV := .venv
PYTHON := $(VENV)/bin/python

# the benches' post scripts call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLBACKEND := Agg

.PHONY: all sim test pytest signoff offset-breakdown clean

all: sim

$(VENV)/bin/activate:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest klayout

# whole circuit at typical, and the plot of held samples against the input
sim: $(VENV)/bin/activate
	signoff sim $(CONFIG) function --corner typ
	$(PYTHON) benches/function.py --plot build/function.png \
	    build/signoff/boosh.sim.function/spec/function/typ

pytest: $(VENV)/bin/activate
	$(PYTHON) -m pytest -q tests

# every row of the sign-off; OPEN and PASS end in success
signoff: $(VENV)/bin/activate
	mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: pytest signoff

# output offset split by device group, 10 samples at typical (about 150 CPU minutes)
offset-breakdown: $(VENV)/bin/activate
	signoff sim $(CONFIG) offset_breakdown --corner typ --samples 10 -j 2 --out build/offset_breakdown
	$(PYTHON) benches/breakdown_table.py build/offset_breakdown

clean:
	rm -rf build
