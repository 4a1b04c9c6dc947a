# Aboline injector

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/aboline.toml
CORNER ?= tt
CROSSINGS := crossings/crossings.toml
CROSSING_BENCHES := dac unary decoder pixel loop headroom mask power noise row

GENERATED := cells/code_decoder.spice cells/dac_array.spice \
	benches/parts/row_netlist.spice benches/parts/row_uncompensated_netlist.spice \
	benches/parts/row_inl_netlist.spice

.PHONY: setup netlists decoder dac-array row-netlists check-generated test row logic-test flow model-plots signoff crossings clean

# Python tools for scripts and tests
$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

# Generated netlists
decoder: setup
	$(PYTHON) scripts/write_decoder.py

dac-array: setup
	$(PYTHON) scripts/gen_dac_array.py

row-netlists: setup
	$(PYTHON) scripts/gen_row.py

netlists: decoder dac-array row-netlists

check-generated: netlists
	git diff --exit-code -- $(GENERATED)

test: setup
	$(PYTHON) -m pytest -q tests

# Main job: the whole row at one corner
row: netlists
	signoff sim $(CONFIG) row --corner $(CORNER)
	signoff sim $(CONFIG) row_uncompensated --corner $(CORNER)

# Code logic
logic-test:
	bash tests/logic/run.sh

flow:
	$(PYTHON_BASE) scripts/run_flow.py

model-plots: setup
	$(PYTHON) scripts/model_plots.py

signoff: netlists
	signoff run $(CONFIG)

# Short benches at the crossings of the ranges, outside CI
crossings: netlists
	bash scripts/crossings.sh $(CROSSINGS) $(CROSSING_BENCHES)

clean:
	rm -rf build
