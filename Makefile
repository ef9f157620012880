# jortia: make sim (the whole TIA at typical, plots in doc/), make test (what CI runs), make layout,
# make clean. Python packages go into a virtual environment under build/ (make venv).
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN := tia_input tia_gain2 tia_cfb
CONFIGS := signoff/jortia.toml $(DRAWN:%=signoff/%.toml)
# signoff runs the command benches with the python3 on PATH: the environment's.
SIGNOFF := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff

.PHONY: venv sim layout extract test schematic recovery constants results datasheet datasheet-curves yield clean wells cards

# The packages the project imports: numpy, scipy, matplotlib, pytest.
venv: $(VENV)/.installed
$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

# The whole TIA at typical (tt, 27 C, 3.3 V) as transistors: a gain sweep through 10 MHz at codes
# 0, 8 and 15, and 5 ns pulses up to 80 uA; writes doc/gain.png and doc/pulse.png.
sim: venv
	$(PYTHON) benches/plots.py

# The drawn core: build/gds/CELL.gds for each drawn block, one klayout.db run a cell.
layout:
	for c in $(DRAWN); do $(PYTHON_EXE) layout/draw.py $$c || exit 1; done

# circuits/tia_wells.sp, the n-well junctions that no extracted netlist holds (signoff/pending),
# regenerated from the wells that layout/draw.py draws.
wells:
	$(PYTHON_EXE) layout/wells.py

# The drawn core extracted (build/extracted/CELL.spice), for the trim constants and their test.
extract: layout
	for c in $(DRAWN); do signoff extract signoff/$$c.toml $$c || exit 1; done

# The Verilog-A model compiled by OpenVAF (build/model/jortia.osdi), which the model bench loads;
# for a generic CPU, so that the .osdi runs on any host.
.PHONY: model
model: build/model/jortia.osdi
build/model/jortia.osdi: model/jortia.va
	mkdir -p build/model
	openvaf --target_cpu generic model/jortia.va -o $@

# The model's parameter cards, committed in model/cards/ (jortia_CORNER.mod, generated): the model
# bench at each corner (signoff sim, the drawn core extracted, one run folder a corner under
# build/cards/), its cards copied, then model/jortia.va's defaults set to the tt card's values and the
# model compiled again. Not in CI, whose run checks that its cards equal these (tests/after_signoff/
# test_cards.py). Exits non-zero when a run fails or misses a row.
CARD_CORNERS := tt slow_hot slow_cold fast_cold fast_hot
cards: venv layout model
	for c in $(CARD_CORNERS); do \
	  $(SIGNOFF) sim signoff/jortia.toml model --corner $$c --samples 0 --out build/cards/$$c || exit 1; done
	mkdir -p model/cards
	for c in $(CARD_CORNERS); do cp build/cards/$$c/spec/model/$$c/jortia_$$c.mod model/cards/ || exit 1; done
	$(PYTHON) benches/model_run.py --va-defaults model/cards/jortia_tt.mod model/jortia.va
	$(MAKE) model

# Unit tests, then signoff on every configuration, then the checks on signoff's simulation logs.
test: venv extract model
	$(PYTHON) -m pytest -q tests --ignore=tests/after_signoff
	for c in $(CONFIGS); do $(SIGNOFF) run $$c || exit 1; done
	$(PYTHON) -m pytest -q tests/after_signoff

# The datasheet's recovery curves (not in CI, about 15 minutes on four ngspice processes): probe gain
# error against delay after each edge of a 5 uA ambient step and one 800 uA return, extracted core, at
# tt, slow_cold, slow_hot and fast_hot; writes doc/recovery.png and doc/recovery.csv.
recovery: venv extract
	$(PYTHON) benches/recovery.py

# Regenerates trim/constants.py (k and alpha of the trim model) from the extracted core (R6).
constants: venv extract
	$(PYTHON) trim/characterise.py

# Every bench of signoff/jortia.toml at its rows' corners and samples with the core as schematic
# (not in CI), for the results table's comparison with the extracted core; exits non-zero while a row
# is missed (signoff sim).
BENCHES := ac noise trim pulse loop psrr power echo ambient overload clamp model stress
schematic: venv
	$(SIGNOFF) sim signoff/jortia.toml $(BENCHES) --schematic --out build/signoff/jortia-schematic

# Rewrites README.md's results table from the last signoff runs (build/signoff/jortia and
# build/signoff/jortia-schematic), and its production trim codes from the trim logs of the first.
# RUN_COMMIT and SCH_COMMIT: the commits the two runs were made on (default HEAD).
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
SCH_COMMIT ?= $(RUN_COMMIT)
results: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) doc/results.py $(RUN_COMMIT) $(SCH_COMMIT)
	$(PYTHON) doc/trim_codes.py $(RUN_COMMIT)

# The datasheet (doc/datasheet.md) from the last whole signoff run (build/signoff/jortia) and the
# paragraphs of doc/datasheet_text.md. COMMIT: the commit the run was made on (default HEAD); the
# run's input hashes must equal that commit's files, or it fails.
COMMIT ?= $(shell git rev-parse --short HEAD)
datasheet: venv
	$(PYTHON) doc/datasheet.py $(COMMIT)

# The datasheet's curves (not in CI, about a minute on two ngspice processes): |Z_T|, pulses, noise
# (transistors and model) on the drawn core extracted; writes doc/ds_*.png and .csv; refuses
# uncommitted circuits/, benches/ and layout/.
datasheet-curves: venv extract
	$(PYTHON) doc/curves.py

# The yield record (not in CI, about 8 minutes on two ngspice processes): the model bench at 27 C,
# 3.3 V and at the four supply/temperature extremes with the process of tt, slow_hot and fast_cold
# (six signoff sims under build/yield/), then 1,000 model instances trimmed by trim/production.py and
# held at the extremes; writes doc/yield.md, doc/yield.csv and doc/yield.png. Reads the mismatch
# samples' trim logs of the last whole signoff run (build/signoff/jortia). COMMIT as for the datasheet.
yield: venv extract model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) benches/yield_run.py $(COMMIT)

clean:
	rm -rf build .pytest_cache tests/__pycache__ tests/after_signoff/__pycache__ trim/__pycache__ benches/__pycache__
