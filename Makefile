# Phasmid
PYTHON ?= python3
CONFIG = signoff/phasmid.toml

.PHONY: setup sine check test signoff tables sine-slow-long refs-first clean

# Install the Python packages that the scripts and tests import
setup:
	bash scripts/setup.sh

# Main job: the whole modulator at typical, fast mode, converting a sine
sine: setup
	signoff sim $(CONFIG) sine_fast --corner tt

# What CI runs: unit tests, then the whole sign-off
check: setup test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# Sizing tables from ngspice
tables:
	$(PYTHON) sizing/gen_tables.py

clean:
	rm -rf build

# Longer runs outside CI; their results are recorded in docs/review.md
sine-slow-long: setup
	signoff sim $(CONFIG) sine_slow_long --corner tt

refs-first: setup
	signoff sim $(CONFIG) refs_first --corner tt
