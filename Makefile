# Phase readout build and checks

PYTHON ?= python3
CONFIG := signoff/readout.toml
CORNER ?= tt

.PHONY: all rtl test signoff check top clean

all: rtl

# Sequencer images for d_cosim
rtl: build/ola_sequencer_cosim.vvp build/ola_search_cosim.vvp

build/ola_sequencer_cosim.vvp: benches/ola_sequencer_cosim.sv rtl/ola_sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ benches/ola_sequencer_cosim.sv rtl/ola_sequencer.sv

build/ola_search_cosim.vvp: benches/ola_search_cosim.sv benches/ola_sequencer_cosim.sv benches/ola_counter_model.sv rtl/ola_sequencer.sv
	mkdir -p build
	iverilog -g2012 -s ola_search_cosim -o $@ $^

# Python and RTL tests
test: rtl
	$(PYTHON) -m pytest -q tests

# Whole sign-off
signoff: rtl
	signoff run $(CONFIG)

# Tests, then the whole sign-off
check: test signoff

# One bench at one corner while designing
top: rtl
	signoff sim $(CONFIG) top --corner $(CORNER)

sim-%: rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

clean:
	rm -rf build
