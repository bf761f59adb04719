# Phase readout build and checks

PYTHON ?= python3
CONFIG := signoff/readout.toml
CORNER ?= tt

OUTSIDE := benches/outside.toml

.PHONY: all rtl test signoff check top search_fast whole clean

all: rtl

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

# Run the Python and RTL tests
test: rtl
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off
signoff: rtl
	signoff run $(CONFIG)

# Run the tests, then the whole sign-off
check: test signoff

# Run one bench at one corner while designing
top: rtl
	signoff sim $(CONFIG) top --corner $(CORNER)

# Run any bench by name (make sim-counter)
sim-%: rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Run the search with the CCO forced fast, outside CI
search_fast: rtl
	signoff sim $(OUTSIDE) search_fast --corner $(CORNER)

# Run the whole-circuit test with every block on transistors, counter included, outside CI
whole: rtl
	signoff sim $(OUTSIDE) whole --corner $(CORNER)

clean:
	rm -rf build
