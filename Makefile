# Phase readout build and checks

PYTHON ?= python3
CONFIG := signoff/readout.toml
CORNER ?= tt

OUTSIDE := benches/outside.toml

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KIT_CELLS := $(sort $(shell grep -ohE 'sky130_fd_sc_hd__[a-z0-9]+_[0-9]+' circuits/*.spice benches/*.spice benches/*.py))

.PHONY: all rtl cells test signoff check top search_fast whole clean

all: rtl cells

# Build the sequencer images for d_cosim
rtl: build/ola_sequencer_cosim.vvp build/ola_search_cosim.vvp build/ola_whole_cosim.vvp

build/ola_sequencer_cosim.vvp: benches/ola_sequencer_cosim.sv rtl/ola_sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ benches/ola_sequencer_cosim.sv rtl/ola_sequencer.sv

build/ola_search_cosim.vvp: benches/ola_search_cosim.sv benches/ola_sequencer_cosim.sv benches/ola_counter_model.sv rtl/ola_sequencer.sv
	mkdir -p build
	iverilog -g2012 -s ola_search_cosim -o $@ $^

build/ola_whole_cosim.vvp: benches/ola_whole_cosim.sv benches/ola_sequencer_cosim.sv benches/ola_counter_model.sv rtl/ola_sequencer.sv
	mkdir -p build
	iverilog -g2012 -s ola_whole_cosim -o $@ $^

# Extract the kit cells from the kit's layouts, capacitance only, for the power pass
cells: build/kit_cells/extracted

build/kit_cells/extracted: layout/extract_kit_cells.tcl $(wildcard circuits/*.spice benches/*.spice benches/*.py)
	rm -rf build/kit_cells
	mkdir -p build/kit_cells
	KIT_CELLS="$(KIT_CELLS)" KIT_CELLS_OUT=build/kit_cells magic -dnull -noconsole -rcfile $(MAGICRC) \
		layout/extract_kit_cells.tcl > build/kit_cells/magic.log 2>&1 || { tail -20 build/kit_cells/magic.log; exit 1; }
	grep -c '^extracted ' build/kit_cells/magic.log
	touch $@

# Run the Python and RTL tests
test: rtl
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off
signoff: rtl cells
	signoff run $(CONFIG)

# Run the tests, then the whole sign-off
check: test signoff

# Run one bench at one corner while designing
top: rtl cells
	signoff sim $(CONFIG) top --corner $(CORNER)

# Run any bench by name (make sim-counter)
sim-%: rtl cells
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Run the search with the CCO forced fast, outside CI
search_fast: rtl
	signoff sim $(OUTSIDE) search_fast --corner $(CORNER)

# Run the whole-circuit test with every block on transistors, counter included, outside CI
whole: rtl
	signoff sim $(OUTSIDE) whole --corner $(CORNER)

clean:
	rm -rf build
