# vouch-cyclic build

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS = -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists rtl rtl-check logic-bench flow model layout couplings layout-png plots convert test trim trim-search skew mismatch tolerance-study crossings source-impedance clean

all: netlists rtl model layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build/xschem -N $*.spice $< > build/xschem/$*.xschem.log 2>&1
	@test -s $@ || { cat build/xschem/$*.xschem.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

convert: all
	signoff sim analysis/convert.toml convert --corner tt --out build/runs/convert
	@cat build/runs/convert/spec/convert/tt/post.log

trim: all
	signoff sim signoff/adc.toml trim --corner tt --out build/runs/trim
	python3 scripts/trim_bench.py --record build/runs/trim/spec/trim/tt/command.log

trim-search: all
	signoff sim signoff/adc.toml trim_search --corner tt --out build/runs/trim_search

skew: all
	SKEW_JOBS=4 signoff sim signoff/adc.toml skew --corner ss_cold,ff_hot -j 2 --out build/runs/skew

source-impedance: all
	signoff sim signoff/adc.toml source_impedance --corner tt,ss_cold,ff_hot -j 3 --out build/runs/source_impedance
	signoff sim signoff/adc.toml source_convert --corner ss_cold --out build/runs/source_convert

mismatch: all
	signoff sim analysis/mismatch.toml gain --corner tt --samples 20 -j 4 --out build/runs/mismatch

TRIAL ?= set xtrtol=7,option klu
SETTINGS ?= both

tolerance-study: all
	signoff sim analysis/tolerance.toml tolerance --corner tt,ss_cold,ff_hot -j 3 -D 'trial=$(TRIAL)' \
		-D settings=$(SETTINGS) --out build/runs/tolerance_$(SETTINGS)

CROSSINGS := ss_rclow,ff_rchigh,ss_hot,ff_cold,tt_high

crossings: all
	signoff sim analysis/crossings.toml stability gain comparator phases startup --corner $(CROSSINGS) --samples 0 -j 4 --out build/runs/crossings

test: all rtl-check
	/usr/bin/python3 -m pytest -q tests

RTL := rtl/thermometer_decoder.sv rtl/correction_cell.sv rtl/correction.sv rtl/sequencer.sv

rtl: build/sequencer.vvp

build/sequencer.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -s sequencer -o $@ $(RTL)

rtl-check: build/sequencer_tb.vvp
	vvp -n build/sequencer_tb.vvp

build/sequencer_tb.vvp: $(RTL) tests/rtl/sequencer_tb.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s sequencer_tb -o $@ $(RTL) tests/rtl/sequencer_tb.sv

# Real-number model: Icarus images, and the ramp compiled by Verilator for code-density runs
MODEL := model/mdac_model.sv model/adc_model.sv
VERILATOR_FLAGS = --binary -Wno-fatal -Wno-lint -Wno-style -CFLAGS -O1

model: build/model_convert.vvp build/model_ramp.vvp build/verilator/model_ramp

build/model_convert.vvp: $(RTL) $(MODEL) model/model_convert.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s model_convert -o $@ $(RTL) $(MODEL) model/model_convert.sv

build/model_ramp.vvp: model/mdac_model.sv model/model_ramp.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s model_ramp -o $@ model/mdac_model.sv model/model_ramp.sv

build/verilator/model_ramp: model/mdac_model.sv model/model_ramp.sv
	@mkdir -p build/verilator
	verilator $(VERILATOR_FLAGS) --top-module model_ramp -Mdir build/verilator -o model_ramp \
		model/mdac_model.sv model/model_ramp.sv > build/verilator/build.log 2>&1 || { cat build/verilator/build.log; exit 1; }

# Every decision pattern, the one-to-one codes, stuck-at coverage and the reset test
logic-bench:
	/usr/bin/python3 scripts/logic_bench.py --out build/runs/logic

# Place and route the sequencer and time it at the slow and fast corners
flow:
	/usr/bin/python3 flow/run_flow.py --out build/runs/flow

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := caparray ota cmfb mdac_core

# Magic prints a script error and still exits 0, so every GDS is removed first and checked after
layout:
	@mkdir -p build/layout
	rm -f $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mdac_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@for cell in $(LAYOUT_CELLS); do \
		test -s build/layout/$$cell.gds || { grep -i error build/layout/magic.log; echo "no build/layout/$$cell.gds"; exit 1; }; \
	done

# Cs trim and Cs bottom plates against the summing node and the Cf bridge
SUMMING_PAIRS := $(foreach side,p n,$(foreach net,$(addprefix xarray_bs$(side),0 1 2 3 4 5) csb$(side),\
	$(net):vg$(side) $(net):xarray_tbf$(side)))

couplings:
	signoff extract signoff/mdac_core.toml mdac_core
	/usr/bin/python3 scripts/couplings.py build/extracted/mdac_core.spice
	/usr/bin/python3 scripts/couplings.py build/extracted/mdac_core.spice $(SUMMING_PAIRS)

# Render the drawn core for the documentation
layout-png:
	$(or $(PYTHON_EXE),python3) scripts/render_layout.py build/layout/mdac_core.gds doc/mdac_core_layout.png

# Draw the datasheet's model plots from the model bench's parameters at tt
PLOT_PARAMS ?= build/signoff/adc/spec/model/tt/model.params
PLOT_SOURCE ?= the model bench of the last sign-off run at tt

plots: model
	/usr/bin/python3 scripts/plots.py $(PLOT_PARAMS) --source "$(PLOT_SOURCE)" --out doc

clean:
	rm -rf build
