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

# Simulate the regulator at tt and print VOUT at 10 uA and 1 mA; builds the drawn cells and the model first
run: model layout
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

# Drawn cells, each by its own script under layout/; the macro lomita_rail joins the four leaves
LAYOUT_CELLS := ldo_core ldo_bias ldo_boost ldo_cout lomita_rail

# Draw every cell (build/gds/CELL.gds), the macro last, and write the LEF of the macro and of
# the output array (build/lef/)
layout:
	for cell in $(LAYOUT_CELLS); do python3 layout/$$cell.py || exit 1; done
	python3 scripts/write_lef.py build/gds/ldo_cout.gds --cell ldo_cout -o build/lef/ldo_cout.lef --ground vss
	python3 scripts/write_lef.py build/gds/lomita_rail.gds --cell lomita_rail -o build/lef/lomita_rail.lef --power vin --ground vss --input vref pd --output-pin vout

# The project's own check of LU.b and the wide-metal spacing on every drawn cell
rules: layout
	for cell in $(LAYOUT_CELLS); do python3 scripts/check_rules.py build/gds/$$cell.gds --cell $$cell || exit 1; done

# Pictures of the drawn core and of the macro for the documents
layout-png: layout
	python3 scripts/plot_layout.py build/gds/ldo_core.gds --cell ldo_core -o doc/ldo_core_layout.png
	python3 scripts/plot_layout.py build/gds/lomita_rail.gds --cell lomita_rail -o doc/lomita_rail_layout.png --width 800 --height 500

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
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# One bench at one corner: make sim BENCH=loop CORNER=tt
BENCH ?= function
CORNER ?= tt
sim: model layout
	$(SIM) $(BENCH) --corner $(CORNER)

# Crossings of the ranges, outside CI (about 10 minutes on 8 cores)
crossings:
	bash sweeps/crossings.sh

clean:
	rm -rf build
