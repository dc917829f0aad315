# Phasmid
PYTHON ?= python3
CONFIG = signoff/phasmid.toml
INT1 = signoff/phasmid_int1.toml
INT2 = signoff/phasmid_int2.toml

.PHONY: setup sine check test layout extracted coupling signoff cost plots tables sine-slow-long sine-mismatch refs-first crossings clean

# Install the Python packages that the scripts and tests import
setup:
	bash scripts/setup.sh

# Main job: the whole modulator at typical, fast mode, converting a sine
sine: setup extracted
	signoff sim $(CONFIG) sine_fast --corner tt

# What CI runs: unit tests, the layout and its coupling check, then the whole sign-off
check: setup test layout extracted coupling signoff

test:
	$(PYTHON) -m pytest -q tests

# Drawn integrators (GDS under build/, never committed), and the first one's DAC running error
# under a linear gradient, from the unit centres that its script draws
layout:
	$(PYTHON) layout/phasmid_int1.py build/layout/phasmid_int1.gds
	$(PYTHON) layout/phasmid_int2.py build/layout/phasmid_int2.gds
	$(PYTHON) scripts/dac_gradient.py

# Magic's extraction of the drawn integrators, and the same netlists with the fingers of each
# transistor merged, which the whole-modulator benches simulate (signoff/phasmid.toml)
extracted: layout
	signoff extract $(INT1)
	signoff extract $(INT2)
	$(PYTHON) scripts/merge_fingers.py build/extracted/phasmid_int1.spice build/extracted/phasmid_int1_merged.spice
	$(PYTHON) scripts/merge_fingers.py build/extracted/phasmid_int2.spice build/extracted/phasmid_int2_merged.spice

# DAC bottom-plate coupling of the extracted first integrator, and its input nets' coupling to the
# virtual grounds
coupling: extracted
	$(PYTHON) scripts/dac_coupling.py

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(INT1)
	signoff run $(INT2)
	signoff run signoff/phasmid_crossings.toml
	signoff run $(CONFIG)

# CPU minutes of each bench of the last sign-off run
cost:
	$(PYTHON) scripts/cost.py

# Datasheet plots from the last whole sign-off run; RUN names it in each title
RUN ?= the last sign-off run
SPEC = build/signoff/phasmid/spec
plots:
	$(PYTHON) scripts/plot_spectrum.py $(SPEC)/sine_fast/tt/thermo.txt doc/img/spectrum_tt.png --title "sine_fast at tt, extracted integrators: $(RUN)"
	$(PYTHON) scripts/plot_dc.py $(SPEC)/dc_fast/tt/dc_means.csv doc/img/dc_tt.png --title "dc_fast at tt, extracted integrators and model: $(RUN)"
	$(PYTHON) scripts/plot_sweep.py $(SPEC) doc/img/sndr_sweep.png --title "model_fast and model_slow, model: $(RUN)"
	$(PYTHON) scripts/plot_layout.py build/layout/phasmid_int1.gds doc/img/int1_layout.png --title "phasmid_int1, drawn by layout/phasmid_int1.py: $(RUN)"
	$(PYTHON) scripts/plot_layout.py build/layout/phasmid_int2.gds doc/img/int2_layout.png --title "phasmid_int2, drawn by layout/phasmid_int2.py: $(RUN)"

# Sizing tables from ngspice
tables:
	$(PYTHON) sizing/gen_tables.py

clean:
	rm -rf build

# Longer runs outside CI; their results are recorded in doc/review.md
sine-slow-long: setup extracted
	signoff sim $(CONFIG) sine_slow_long --corner tt

# Transistor sine at tt in two fixed-seed mismatch draws
sine-mismatch: setup extracted
	signoff sim $(CONFIG) sine_fast --corner tt --samples 2

refs-first: setup extracted
	signoff sim $(CONFIG) refs_first --corner tt

# Each block's shortest bench at the corners that cross the specification's, judged by signoff;
# its table (build/signoff/crossings/spec/table.md) is doc/crossings.md
crossings: setup extracted
	signoff run tb/crossings.toml
