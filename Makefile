SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias ota comparator clockgen switches1 switches2
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

RTL := rtl/stimulus_resonator.sv rtl/stimulus_modulator.sv rtl/stimulus_generator.sv
LOGIC_TOP := selftest
LOGIC_RTL := $(RTL) rtl/serial_comb.sv rtl/bit_decimator.sv rtl/reference_decimator.sv \
	rtl/power_divider.sv rtl/measurement.sv rtl/selftest.sv
VERILATOR_WAIVERS := -Wno-DECLFILENAME -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC
CHECKER := build/logic/check/check
LOGIC_BENCH := build/logic/selftest/selftest_bench
LOGIC_RESET := build/logic/reset/selftest_reset.vvp
COSIM := build/logic/cosim/stimulus_cosim.so
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/integrator1.gds
EXTRACTION := build/extraction/integrator1.spice

.PHONY: all netlists logic logic-bench logic-reset layout extraction test pytest signoff pending main peaks plots model-plots crossings mismatch flow flow_plot clean

all: netlists logic layout extraction

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $(abspath $<) >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

logic: $(CHECKER) $(COSIM) $(LOGIC_BENCH) $(LOGIC_RESET)

$(CHECKER): tests/logic/stimulus_check_tb.sv $(RTL)
	@mkdir -p $(@D)
	verilator --binary -j 1 -Wall $(VERILATOR_WAIVERS) --top-module stimulus_check_tb \
		-Mdir $(@D) -o check $^ >/dev/null

logic-bench: $(LOGIC_BENCH)

$(LOGIC_BENCH): tests/logic/selftest_bench.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	verilator --binary -j 2 -Wall $(VERILATOR_WAIVERS) --top-module selftest_bench \
		-Mdir $(@D) -o $(@F) $^ >$(@D)/build.log 2>&1 || { tail -20 $(@D)/build.log; exit 1; }

$(LOGIC_RESET): tests/logic/selftest_reset_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s selftest_reset_tb -o $@ $^ >$(@D)/build.log 2>&1 \
		|| { cat $(@D)/build.log; rm -f $@; exit 1; }

# the Icarus reset test of the self-test logic, printing unknown_outputs = N
logic-reset: $(LOGIC_RESET)
	vvp -n $(LOGIC_RESET)

# vlnggen names the library after the first .v file and builds in the current folder
$(COSIM): benches/stimulus_cosim.v $(RTL)
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice -b vlnggen -- -Wall $(VERILATOR_WAIVERS) -Wno-PINCONNECTEMPTY \
		--top-module stimulus_cosim $(addprefix $(CURDIR)/,$^) >build.log 2>&1 \
		|| { tail -20 build.log; exit 1; }
	@test -f $@

# the integrator1 layout, drawn by its Magic script in the build folder
layout: $(LAYOUT)

$(LAYOUT): layout/integrator1.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< >integrator1.log 2>&1 \
		|| { tail -20 integrator1.log; exit 1; }
	@grep -E 'magic drc|bounding box' $(@D)/integrator1.log

# integrator1 extracted from its GDS (capacitance only) with its parallel fingers merged,
# the netlist that the benches simulate through the cell's extracted key
extraction: $(EXTRACTION)

$(EXTRACTION): $(LAYOUT) layout/extract_integrator1.tcl layout/merge_fingers.py spice/integrator1.spice
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract_integrator1.tcl \
		>extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py $(@D)/integrator1_magic.spice spice/integrator1.spice --output $@
	@echo "$@: $$(grep -c '^X' $@) devices, $$(grep -c '^C' $@) wiring capacitors"

test: all pytest signoff pending

pytest: logic
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the whole modulator at tt, one run of each system bench, and one table naming each bench
main: all
	signoff sim signoff/nanotest.toml wake_fast convert_slow stimulus_tt powerdown \
		--corner tt --samples 0 -j 4 --out build/signoff/main
	@$(PYTHON) -m nanotest.table rows build/signoff/main/spec/values.csv signoff/nanotest.toml

# test mode at ss_cold with the integrator peaks, outside CI; the environment is that corner's.
# track_stimulus is held at tt only, so a miss here is reported and the peaks still printed;
# a run that wrote no table fails in the second step.
peaks: all
	-signoff sim signoff/nanotest.toml stimulus_tt --corner ss_cold --out build/signoff/peaks
	SIGNOFF_VDD=1.62 SIGNOFF_VREF=0.8 SIGNOFF_VCM=0.9 $(PYTHON) -m nanotest.bitstream peaks \
		build/signoff/peaks/spec/stimulus_tt/ss_cold/stimulus_tt.dat --settle-us 10

# each block's shortest bench at the corners that cross the locked ones, outside CI
CROSSINGS := ss_cold_typical_rc ff_hot_low_vdd ss_cold_low_rc ff_hot_high_rc
crossings: all
	@mkdir -p build/signoff/crossings
	@for corner in $(CROSSINGS); do \
		signoff sim signoff/crossings/crossings.toml startup ota_ac settle comparator switch_ron \
			--corner $$corner --samples 0 -j 4 --out build/signoff/crossings/$$corner \
			| tee build/signoff/crossings/$$corner.log; \
	done
	$(PYTHON) -m nanotest.table figures $(CROSSINGS:%=build/signoff/crossings/%.log)

# the 8 locked mismatch seeds in fast mode at the extreme corners and in slow mode at tt and
# ss_hot, outside CI; signoff's summary line gives the range and sigma of each figure
mismatch: all
	@mkdir -p build/signoff/mismatch
	@for corner in ss_cold ss_hot ff_hot; do \
		signoff sim signoff/nanotest.toml wake_fast --at vin_dc=0.3 --corner $$corner --samples 8 -j 8 \
			--out build/signoff/mismatch/fast_$$corner | tee build/signoff/mismatch/fast_$$corner.log; \
	done
	@for corner in tt ss_hot; do \
		signoff sim signoff/nanotest.toml convert_slow --at vin_dc=-0.25 --corner $$corner --samples 8 -j 8 \
			--out build/signoff/mismatch/slow_$$corner | tee build/signoff/mismatch/slow_$$corner.log; \
	done
	$(PYTHON) -m nanotest.table figures build/signoff/mismatch/*.log

# the logic through the stock OpenROAD flow, rebuilt only when its inputs change
flow:
	$(PYTHON) -m nanotest.flow --top $(LOGIC_TOP) --rtl $(LOGIC_RTL)

flow_plot: flow
	$(PYTHON_EXE) flow/layout_plot.py build/flow/results/sky130hd/logic/base/6_final.gds \
		doc/plots/$(LOGIC_TOP)_layout.png

clean:
	rm -rf build

# datasheet plots from one run each of wake_fast and stimulus_tt at tt
plots: all
	signoff sim signoff/nanotest.toml wake_fast --corner tt --samples 0 --out build/signoff/plot_wake
	signoff sim signoff/nanotest.toml stimulus_tt --corner tt --out build/signoff/plot_stimulus
	$(PYTHON) -m nanotest.plots build/signoff/plot_wake/spec/wake_fast/tt_vin_dc_0.3/wake_fast.dat \
		build/signoff/plot_stimulus/spec/stimulus_tt/tt/stimulus_tt.dat doc/plots
	$(MAKE) model-plots

# the model's output spectrum and the self-test against the FFT, from one model bench run at tt
model-plots: all
	signoff sim signoff/nanotest.toml model --corner tt --samples 0 --out build/signoff/plot_model
	$(PYTHON) -m nanotest.plots --model build/signoff/plot_model/spec/model/tt/model_records.npz doc/plots
