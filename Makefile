# LOMITA-RAIL

CONFIG := signoff/lomita_rail.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIM := signoff sim $(CONFIG)

.PHONY: all run test signoff sim netlists layout rules layout-png datasheet model records cards crossings clean

all: test

# Set up the test environment
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PYTHON)

# Simulate the regulator at tt and print VOUT at 10 uA and 1 mA
run:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	$(SIM) function --corner tt

# Run the project's tests
test: $(PYTHON)
	$(PYTHON) -m pytest -v tests

# Type out the regular netlists
netlists:
	python3 ip/ldo_cout.py

# Compile the Verilog-A macromodel: build/model/lomita_rail.osdi
model:
	mkdir -p build/model
	openvaf model/lomita_rail.va -o build/model/lomita_rail.osdi

# Draw the core: build/gds/ldo_core.gds
layout:
	python3 layout/ldo_core.py

# The project's own check of LU.b and the wide-metal spacing on the drawn core
rules: layout
	python3 scripts/check_rules.py build/gds/ldo_core.gds --cell ldo_core

# Picture of the drawn core for the documents
layout-png: layout
	python3 scripts/plot_layout.py build/gds/ldo_core.gds --cell ldo_core -o doc/ldo_core_layout.png

# Curves and results table of the datasheet, from a whole sign-off run of the regulator
RUN ?= build/signoff/lomita_rail
datasheet: $(PYTHON)
	$(PYTHON) scripts/plot_datasheet.py $(RUN) -o doc/plots
	$(PYTHON) scripts/datasheet_table.py $(RUN)/spec/values.csv -o doc/datasheet_results.rst

# Records of the macromodel fitted at each corner of a whole sign-off run: regulation, PSRR
# and output impedance against frequency (doc/model_records.rst, doc/plots/model_spectra.png)
records: model $(PYTHON)
	$(PYTHON) scripts/model_records.py $(RUN)

# The fitted model cards of a whole sign-off run, for the datasheet's users
cards:
	mkdir -p model/cards
	for corner in tt ss_cold ff_hot; do \
	  { echo "* Copied by make cards from $(RUN)/spec/model/$$corner/model.spice"; \
	    cat $(RUN)/spec/model/$$corner/model.spice; } > model/cards/lomita_rail_$$corner.spice || exit 1; \
	done

# Whole sign-off run of every configuration
signoff: layout
	for config in signoff/ldo_core.toml signoff/lomita_rail.toml signoff/lomita_rail_op.toml; do signoff run $$config || exit 1; done

# One bench at one corner: make sim BENCH=loop CORNER=tt
BENCH ?= function
CORNER ?= tt
sim:
	$(SIM) $(BENCH) --corner $(CORNER)

# Crossings of the ranges, outside CI (about 10 minutes on 8 cores)
crossings:
	bash sweeps/crossings.sh

clean:
	rm -rf build
