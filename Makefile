# Phasmid
PYTHON ?= python3
CONFIG = signoff/phasmid.toml

.PHONY: setup sine check test layout signoff cost tables sine-slow-long sine-mismatch refs-first clean

# Install the Python packages that the scripts and tests import
setup:
	bash scripts/setup.sh

# Main job: the whole modulator at typical, fast mode, converting a sine
sine: setup
	signoff sim $(CONFIG) sine_fast --corner tt

# What CI runs: unit tests, the layout, then the whole sign-off
check: setup test layout signoff

test:
	$(PYTHON) -m pytest -q tests

# Drawn first integrator (GDS under build/, never committed)
layout:
	$(PYTHON) layout/phasmid_int1.py build/layout/phasmid_int1.gds

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# CPU minutes of each bench of the last sign-off run
cost:
	$(PYTHON) scripts/cost.py

# Sizing tables from ngspice
tables:
	$(PYTHON) sizing/gen_tables.py

clean:
	rm -rf build

# Longer runs outside CI; their results are recorded in doc/review.md
sine-slow-long: setup
	signoff sim $(CONFIG) sine_slow_long --corner tt

# Transistor sine at tt in two fixed-seed mismatch draws
sine-mismatch: setup
	signoff sim $(CONFIG) sine_fast --corner tt --samples 2

refs-first: setup
	signoff sim $(CONFIG) refs_first --corner tt
