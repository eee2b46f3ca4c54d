# BOOSH track-and-hold: simulation, project tests and sign-off

SHELL := /bin/bash
CONFIG := signoff/boosh.toml
VENV := .venv
PYTHON := $(VENV)/bin/python

# the benches' post scripts call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLBACKEND := Agg

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
LAYOUT := $(wildcard layout/*.py)

.PHONY: all sim test pytest layout extract rules signoff strain-mobility strain-all strain-case offset-breakdown clean

all: sim

$(VENV)/bin/activate:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest klayout

# whole circuit at typical, and the plot of held samples against the input
sim: $(VENV)/bin/activate
	signoff sim $(CONFIG) function --corner typ
	$(PYTHON) benches/function.py --plot build/function.png \
	    build/signoff/boosh.sim.function/spec/function/typ

# the drawn core, and its extraction with the fingers of each device merged
layout: build/layout/th_core.gds

build/layout/th_core.gds: $(LAYOUT)
	$(KLAYOUT) layout/th_core.py

extract: build/extracted/th_core.merged.spice

build/extracted/th_core.merged.spice: build/layout/th_core.gds $(wildcard src/*.spice) $(VENV)/bin/activate
	signoff extract signoff/th_core.toml th_core -D merged=
	$(PYTHON) layout/merge.py build/extracted/th_core.spice $@

# LU.b and the wide-metal spaces of the drawn core, which signoff takes from no GDS-only command
rules: $(VENV)/bin/activate layout
	$(PYTHON) layout/rules.py build/layout/th_core.gds | tee build/rules.log
	@awk '/^lub_distance_um = / { lub = $$3 } /^wide_space_violations = / { wide = $$3 } \
	    END { if (lub == "" || wide == "") { print "rules: a figure is missing"; exit 1 } \
	          if (lub > 20 || wide > 0) { print "rules: LU.b " lub " um (at most 20), " wide " wide-metal violations"; exit 1 } }' \
	    build/rules.log

pytest: $(VENV)/bin/activate extract
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, side by side; OPEN and PASS end in success
signoff: $(VENV)/bin/activate extract
	mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	    signoff run $$config > build/signoff.$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; wait $$pids; \
	status=0; for config in $(CONFIGS); do \
	    log=build/signoff.$$(basename $$config .toml).log; cat $$log; \
	    tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# the tests beside the sign-off, since a few of them simulate for minutes on one core
test: $(VENV)/bin/activate extract rules
	$(MAKE) -j2 pytest signoff

# Strain with every device's PSP mobility factor altered in place of its width, and with the
# far-edge gradients simulated, each on the nominal circuit and the two mismatch samples (one
# signoff sim with samples runs the nominal circuit too). signoff sim returns non-zero where a row
# is missed or, for the mobility figure, not printed, so the recipe goes on and then checks that
# all three runs printed their figure.
COUNT_THREE = awk '/^$(1) = / { count++; print FILENAME ": " $$0 } \
	END { if (count != 3) { print "$(1): " count + 0 " of 3 runs printed it"; exit 1 } }'

strain-mobility: $(VENV)/bin/activate extract
	BOOSH_STRAIN_METHOD=mobility signoff sim $(CONFIG) strain --corner typ --samples 2 -j 3 --out build/strain_mobility; \
	$(call COUNT_THREE,mobility_shift_mv) build/strain_mobility/spec/strain/*/command.log

strain-all: $(VENV)/bin/activate extract
	BOOSH_STRAIN_ALL=1 signoff sim $(CONFIG) strain --corner typ --samples 2 -j 3 --out build/strain_all; \
	$(call COUNT_THREE,far_edge_error_mv) build/strain_all/spec/strain/*/command.log

# One uniform case on the nominal circuit, which fails above the specification's 0.2 mV; the
# finger_along_y fault runs it on a core with one input-pair finger drawn along y. signoff sim
# exits non-zero on a missed row, so its status is returned only after the shift is printed.
STRAIN_CASE := uniaxial_x_tensile
strain-case: $(VENV)/bin/activate extract
	@BOOSH_STRAIN_CASES=$(STRAIN_CASE) signoff sim $(CONFIG) strain --corner typ --samples 0 -j 1 --out build/strain_case; \
	status=$$?; awk '/^shift_mv = / { shift = $$3 } \
	    END { if (shift == "") { print "strain-case: no shift printed"; exit 1 } \
	          if (shift > 0.2) { print "strain shift above 0.2 mV: " shift " mV"; exit 1 } \
	          print "strain shift " shift " mV" }' build/strain_case/spec/strain/typ/command.log && exit $$status

# output offset split by device group, 10 samples at typical (about 150 CPU minutes)
offset-breakdown: $(VENV)/bin/activate
	signoff sim $(CONFIG) offset_breakdown --corner typ --samples 10 -j 2 --out build/offset_breakdown
	$(PYTHON) benches/breakdown_table.py build/offset_breakdown

clean:
	rm -rf build
