# Aboline injector

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/aboline.toml
CORNER ?= tt
CROSSINGS := crossings/crossings.toml
CROSSING_BENCHES := dac unary decoder pixel offset loop headroom mask power noise row

GENERATED := cells/code_decoder.spice cells/dac_array.spice \
	benches/parts/row_netlist.spice benches/parts/row_uncompensated_netlist.spice \
	benches/parts/row_inl_netlist.spice benches/parts/far_pixel_netlist.spice \
	benches/parts/code_sequence.spice benches/parts/settle_sequence.spice

.PHONY: setup netlists decoder dac-array row-netlists code-sequence check-generated test row logic-test flow datasheet-plots signoff \
	layout layout-picture crossings lowgain-inl inl-reference silicon clean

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

code-sequence: setup
	$(PYTHON) scripts/write_code_sequence.py

netlists: decoder dac-array row-netlists code-sequence

check-generated: netlists
	git diff --exit-code -- $(GENERATED)

test: setup
	$(PYTHON) -m pytest -q tests

# Main job: the whole row at one corner
row: netlists layout
	signoff sim $(CONFIG) row --corner $(CORNER)
	signoff sim $(CONFIG) row_uncompensated --corner $(CORNER)

# Code logic
logic-test:
	bash tests/logic/run.sh

flow:
	$(PYTHON_BASE) scripts/run_flow.py

# Datasheet plots from a finished sign-off run
# Pass --bench BENCH=FOLDER in DATASHEET_FLAGS to take one bench from another run.
DATASHEET_RUN ?= build/signoff/aboline/spec
DATASHEET_FLAGS ?=

datasheet-plots: setup
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUN) $(DATASHEET_FLAGS)

signoff: netlists layout
	signoff run $(CONFIG)
	signoff run signoff/pixel.toml

# Pixel core layout, drawn by Magic in its own folder
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	rm -f build/layout/pixel.mag build/layout/pixel.gds build/layout/pixel.ext
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pixel.tcl </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep '^layout:' build/layout/magic.log
	@ls build/layout/pixel.mag build/layout/pixel.gds build/layout/pixel.ext

layout-picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/pixel.gds -rd png=doc/pixel_layout.png \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp </dev/null

# Far-pixel INL at low gain, ten samples at fast_hot, outside CI
LOWGAIN := lowgain/lowgain.toml

lowgain-inl: netlists layout
	signoff sim $(LOWGAIN) inl --corner lowgain_fast_hot -j 2 --out build/lowgain >build/lowgain_inl.log 2>&1; \
		status=$$?; cat build/lowgain_inl.log; exit $$status

# Far-pixel INL against its solver reference, samples 1 and 2 at fast_hot, outside CI
INL_REFERENCE := inl_reference/inl_reference.toml

inl-reference: setup netlists layout
	signoff sim $(INL_REFERENCE) inl --corner fast_hot --samples 2 -j 2 --out build/inl_bench >build/inl_bench.log 2>&1; \
		status=$$?; cat build/inl_bench.log; exit $$status
	signoff sim $(INL_REFERENCE) inl_reference --samples 2 -j 2 --out build/inl_reference >build/inl_reference.log 2>&1; \
		status=$$?; cat build/inl_reference.log; exit $$status
	status=0; for sample in 1 2; do \
		$(PYTHON) scripts/inl_compare.py build/inl_bench/spec/inl/fast_hot_sample_$$sample \
			build/inl_reference/spec/inl_reference/reference_fast_hot_sample_$$sample || status=1; \
	done; exit $$status

# Row, loop and noise with the MIM overcount taken out of the pixel's extraction, outside CI
SILICON := silicon/silicon.toml

silicon: netlists layout
	signoff extract $(CONFIG) pixel --out build/silicon/extract --to build/silicon/extracted
	$(PYTHON) scripts/mim_overcount.py build/silicon/extracted/pixel.spice build/silicon
	signoff sim -j 2 $(SILICON) row loop noise --out build/silicon/runs >build/silicon/runs.log 2>&1; \
		status=$$?; cat build/silicon/runs.log; exit $$status

# Short benches at the crossings of the ranges, outside CI
crossings: netlists layout
	bash scripts/crossings.sh $(CROSSINGS) $(CROSSING_BENCHES)

clean:
	rm -rf build
