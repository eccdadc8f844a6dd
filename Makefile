# SOAVE-STIM build

PYTHON ?= python3
CELLS := array_switch integrator dc_loop string_dac clock_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists clean

all: netlists

# Netlist leaf cells
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch tools/netlist.py
	$(PYTHON) tools/netlist.py $< $@

clean:
	rm -rf build
