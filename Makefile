SHELL := /bin/bash
# BOOSH track-and-hold: simulation, project tests and sign-off

PYTHON ?= python3
CONFIG := signoff/boosh.toml

.PHONY: all sim test pytest signoff clean

all: sim

# whole circuit at typical, and the plot of held samples against the input
sim:
	signoff sim $(CONFIG) function --corner typ
	$(PYTHON) benches/function.py --plot build/function.png \
	    build/signoff/boosh.sim.function/spec/function/typ

pytest:
	$(PYTHON) -m pytest -q tests

# the project tests first, then every row of the sign-off
signoff:
	mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: pytest signoff

clean:
	rm -rf build
