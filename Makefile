# SOAVE-STIM build

PYTHON ?= python3
CELLS := array_switch integrator dc_loop string_dac clock_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIG := signoff/soave_stim.toml

.PHONY: all setup netlists rtl cells array logic test signoff typical weights clean

all: netlists rtl cells array

# Netlist leaf cells from xschem
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch tools/netlist.py
	$(PYTHON) tools/netlist.py $< $@

# Compile the sequencer for d_cosim
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s sequencer_cosim -o $@ $^

# Map the sequencer onto kit cells for the supply bench
cells: build/rtl/sequencer_cells.spice

build/rtl/sequencer_cells.v: rtl/sequencer.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -p "read_slang $<; synth -top sequencer -flatten; dfflibmap -liberty $(LIBERTY); \
	abc -liberty $(LIBERTY); opt_clean -purge; hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	write_verilog -noattr $@"

build/rtl/sequencer_cells.spice: build/rtl/sequencer_cells.v tools/cells_to_spice.py
	$(PYTHON) tools/cells_to_spice.py $< $@

# Check the array netlist against its generator
array:
	$(PYTHON) tools/sine_array.py build/sine_array.spice
	cmp build/sine_array.spice spice/sine_array.spice

# Run the sequencer's self-checking testbench
logic: build/rtl/sequencer_tb.vvp
	vvp -n $<

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv rtl/sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s sequencer_tb -o $@ $^

# Install the Python packages that the measurement code imports
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib

# Measurement tests
test: setup logic
	$(PYTHON) -m pytest -v tests

# Whole generator at typical, with its spectrum and waveform plots
typical: setup all
	signoff sim $(CONFIG) sine --corner tt --out build/signoff/typical
	$(PYTHON) -m soave_stim.plots build/signoff/typical doc

# Whole sign-off
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# Design-review runs
weights:
	$(PYTHON) tools/weights.py
