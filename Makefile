# jortia: make sim (the whole TIA at typical, plots in doc/), make test (what CI runs), make clean.
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: sim test constants results clean

# The whole TIA at typical (tt, 27 C, 3.3 V) as transistors: a gain sweep through 10 MHz at codes
# 0, 8 and 15, and 5 ns pulses up to 80 uA; writes doc/gain.png and doc/pulse.png.
sim:
	$(PYTHON) benches/plots.py

# Unit tests, then signoff on every configuration, then the checks on signoff's simulation logs.
test:
	$(PYTHON) -m pytest -q tests --ignore=tests/after_signoff
	for c in $(CONFIGS); do signoff run $$c || exit 1; done
	$(PYTHON) -m pytest -q tests/after_signoff

# Regenerates trim/constants.py (k and alpha of the trim model) from the netlist.
constants:
	$(PYTHON) trim/characterise.py

clean:
	rm -rf build .pytest_cache tests/__pycache__ tests/after_signoff/__pycache__ trim/__pycache__ benches/__pycache__

# Rewrites README.md's results table from the last signoff run (build/signoff/jortia).
results:
	$(PYTHON) doc/results.py $$(git rev-parse --short HEAD)
