# SOAVE-STIM build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CELLS := array_switch integrator dc_loop string_dac clock_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIG := signoff/soave_stim.toml
, := ,

.PHONY: all setup netlists macro-tb rtl cells array model logic logic-build test signoff typical weights clean layout weights-extracted \
	design-runs crossings sine-codes sine-precise code-steps code-step-skewed supply-walk sine-long drift-check drift-operation wakeup-pulse wakeup-long mean-long \
	model-sweep \
	kitcell-wakeup kitcell-preset vdd-ramp-pd-low flow plots

all: netlists rtl cells array model layout

# Netlist leaf cells from xschem
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch tools/netlist.py
	$(PYTHON) tools/netlist.py $< $@

# Netlist the macro's testbench from xschem into build/xschem, where ngspice
# runs it. The macro's symbol lies in cells/, which xschem reads through
# XSCHEM_USER_LIBRARY_PATH.
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
macro-tb: build/xschem/soave_stim_tb.spice

build/xschem/soave_stim_tb.spice: cells/soave_stim_tb.sch cells/soave_stim.sym
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
		-o $(CURDIR)/$(@D) -N $(@F) $<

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

# Compile the real-number model with its run for the Python bench, and
# check the nominal parameters against their generator
MODEL := rtl/sequencer.sv model/soave_stim_model.sv

model: build/model/soave_stim_run.vvp
	$(PYTHON) model/nominal_params.py build/model/nominal.params
	cmp build/model/nominal.params model/nominal.params

build/model/soave_stim_run.vvp: $(MODEL) model/soave_stim_run.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s soave_stim_run -o $@ $^

# Run the self-checking testbench of the sequencer and the model
logic: logic-build
	vvp -n build/rtl/sequencer_tb.vvp +model_params=model/nominal.params

logic-build: build/rtl/sequencer_tb.vvp

build/rtl/sequencer_tb.vvp: $(MODEL) rtl/sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s sequencer_tb -o $@ $^

# Place and route the sequencer with the kit's OpenROAD flow, and time
# the routed database at the slow and fast corners
flow:
	flow/run.sh

# Install the Python packages that the measurement code imports
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib

# Measurement tests
test: setup logic model
	$(PYTHON) -m pytest -v tests

# Whole generator at typical, with its spectrum and waveform plots
typical: setup all
	signoff sim $(CONFIG) sine --corner tt --out build/signoff/typical
	$(PYTHON) -m soave_stim.plots --signoff build/signoff/typical --run "make typical" --sine-only \
		--out build/signoff/typical/plots

# Datasheet plots, all from one sign-off run of the generator, which the
# plots' titles name
PLOT_RUN ?= build/signoff/soave_stim
PLOT_RUN_NAME ?= signoff run
plots: setup
	$(PYTHON) -m soave_stim.plots --signoff $(PLOT_RUN) --run "$(PLOT_RUN_NAME)" --out doc

# Whole sign-off
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# Design-review runs
weights:
	$(PYTHON) tools/weights.py

# Design runs outside CI, each kept in build/design/NAME with its log
DESIGN := sim/design.toml
CROSSINGS := ss_hot,ff_hot_low,ss_cold_bcs,ff_hot_wcs
design = mkdir -p build/design && signoff sim $(DESIGN) $(1) --out build/design/$(2) 2>&1 | tee build/design/$(2).log

design-runs: crossings sine-codes sine-precise code-steps code-step-skewed supply-walk sine-long drift-check drift-operation wakeup-pulse wakeup-long mean-long model-sweep \
	kitcell-wakeup kitcell-preset vdd-ramp-pd-low

# Block benches at the crossings of the specified ranges
crossings: all
	$(call design,bias loop noise drift powerdown_output --corner $(CROSSINGS) -j 2,crossings)

# Sine at the lowest and highest CODE, extreme corners
sine-codes: all
	$(call design,sine --corner ss_cold$(,)ff_hot --at code=0,sine_code0)
	$(call design,sine --corner ss_cold$(,)ff_hot --at code=15,sine_code15)

# Typical sine at a tenfold tighter tolerance
sine-precise: all
	$(call design,sine_precise --corner tt,sine_precise)

# CODE steps, and the release from CODE 8 to CODE 7
code-steps: all
	$(call design,code_step --corner tt$(,)ss_cold --at code=7 --at code_next=8,code_step_7_8)
	$(call design,code_step --corner tt$(,)ss_cold --at code=0 --at code_next=15,code_step_0_15)
	$(call design,code_step --corner tt --at code=8 --at code_next=7,code_step_8_7)

# CODE step 7 to 8 with CODE3 landing before a phi1 edge and the other bits
# after it, so that the edge samples 15
code-step-skewed: all
	$(call design,code_step_skewed --corner tt --at code=7 --at code_next=8,code_step_skewed_7_8)

# Sequencer's own current while the array walks, against the CI window
supply-walk: all
	$(call design,supply_walk --corner tt,supply_walk)

# Longest step that a run affords, at the leakiest corner
sine-long: all
	$(call design,sine_long --corner ff_hot --at steps=4,sine_long)

# Drift at the leakiest corner, at a hundredfold tighter tolerance and at N = 2
drift-check: all
	$(call design,sine_strict --corner ff_hot,sine_strict)
	$(call design,sine_long --corner ff_hot --at steps=2,sine_long_2)

# Drift in operation: the transistor sine at N = 4 (a period of 512 clocks),
# whose report fits the ramp of OUT over the last period, and the share
# switches' current into VG with CU1 holding the CODE 15 crest
drift-operation: all
	$(call design,sine_long --corner tt$(,)ff_hot -j 2 --at steps=4,drift_operation)
	$(call design,share_leakage --corner tt$(,)ss_cold$(,)ff_hot$(,)ff_hot_low -j 2,drift_operation_share)

# Wake-up after power-down pulsed while the CUs hold samples
wakeup-pulse: all
	$(call design,wakeup_pulse --corner tt,wakeup_pulse)

# Wake-up after a long power-down, with the CU plates where leakage took them
wakeup-long: all
	$(call design,wakeup_long --corner ss_cold$(,)ff_hot -j 2,wakeup_long)

# Mean over five corrections against the extrapolated mean
mean-long: all
	$(call design,mean_long --corner tt,mean_long)

# Model harmonics against N at each corner, with that corner's block parameters
MODEL_BLOCKS := build/design/model_blocks/spec/model_blocks
model-sweep: all
	$(call design,model_blocks --corner tt$(,)ss_cold$(,)ff_hot -j 3,model_blocks)
	$(PYTHON) -m soave_stim.sweep build/design/model_sweep $(foreach corner,tt ss_cold ff_hot,$(corner)=$(MODEL_BLOCKS)/$(corner)/model.params) \
		2>&1 | tee build/design/model_sweep.log

# Kit-cell sequencer behind its header: a whole wake-up, every flop holding
# a 1 as VDDL rises, and a supply ramp with PD low (DR2)
kitcell-wakeup: all
	$(call design,kitcell_wakeup --corner ss_cold$(,)tt,kitcell_wakeup)

kitcell-preset: all
	$(PYTHON) -m soave_stim.kitcell hold build/rtl/sequencer_cells.spice build/rtl/sequencer_hold.inc
	$(call design,kitcell_preset --corner ss_cold,kitcell_preset)

vdd-ramp-pd-low: all
	$(call design,vdd_ramp_pd_low --corner ss_cold$(,)tt,vdd_ramp_pd_low)

# Draw the sine array in Magic, and write the switch netlist that LVS reads
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/netlist/array_switch.spice
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sine_array.tcl </dev/null >magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@grep -E "^(array_switch|sine_array):" build/layout/magic.log
	@test -f build/layout/sine_array.mag
	grep -v "^XCWIRE_\|^\* Estimated wire loads" build/netlist/array_switch.spice > build/layout/array_switch.spice

# Weight listing and top-plate coupling of the extracted array. To resize the
# MIMs against a new coupling, copy build/extracted/top_coupling.txt over
# layout/top_coupling.txt, run tools/sine_array.py and then make layout.
weights-extracted:
	signoff extract signoff/sine_array.toml sine_array
	$(PYTHON) tools/weights.py --extracted build/extracted/sine_array.spice \
		--write-coupling build/extracted/top_coupling.txt

# Picture of the drawn array for the documents
.PHONY: picture
picture:
	signoff extract signoff/sine_array.toml sine_array
	klayout -zz -r layout/picture.py -rd gds=build/extracted/sine_array.gds -rd out=doc/sine_array_layout.png
