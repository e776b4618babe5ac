XSCHEM_CELLS := bootstrap_switch comparator cdac_side ref_decap
NETLISTS := $(patsubst %,build/xschem/%.spice,$(XSCHEM_CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o ../build/xschem

.PHONY: all netlists layout logic typical test rules check sweep crossings corner-sets delay-search clean

all: netlists layout logic typical

# NETLISTS
netlists: $(NETLISTS)

xschem/cdac_side.sch: tools/gen_cdac_side.tcl
	tclsh tools/gen_cdac_side.tcl

build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) $*.sch > /dev/null
	test -s $@

# LAYOUT
layout: build/gds/cdac_side.gds

build/gds/cdac_side.gds: layout/cdac_side.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cdac_side.py

# LOGIC
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

logic: build/logic/sar_logic.spice build/logic/sar_logic_cosim.vvp

build/logic/sar_logic_netlist.v build/logic/sar_logic_yosys.spice build/logic/sar_logic_cells.v &: rtl/sar_logic.sv synth/synth.tcl
	TMPDIR=/tmp yosys -q -c synth/synth.tcl

build/logic/sar_logic.spice: build/logic/sar_logic_yosys.spice build/logic/sar_logic_cells.v synth/stdcell_spice.tcl
	tclsh synth/stdcell_spice.tcl

# Icarus prints a "sorry" for every ifnone path in the kit models and goes on,
# so its messages are kept in a log that is shown only when it fails.
build/logic/sar_logic_cosim.vvp: spice/sar_logic_cosim.v build/logic/sar_logic_netlist.v
	iverilog -g2012 -gspecify -s sar_logic_cosim -o $@ \
		spice/sar_logic_cosim.v build/logic/sar_logic_netlist.v \
		$(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v \
		> build/logic/sar_logic_cosim.log 2>&1 || { cat build/logic/sar_logic_cosim.log; exit 1; }

# FLOW
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sar_logic/base

.PHONY: flow

flow: build/flow/sar_logic_final.spice

$(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.spef &: rtl/sar_logic.sv $(wildcard flow/*)
	flow/run.sh

build/flow/sar_logic_final.spice: $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.spef synth/stdcell_spice.tcl
	openroad -exit -no_init -no_splash synth/stdcell_spice.tcl

# TYPICAL CONVERSION
typical: netlists logic flow
	signoff sim signoff/adc.toml dc_fast_stdcell --corner tt

# TESTS AND SIGN-OFF
test: logic
	tclsh tests/test_endpoint.tcl
	tclsh tests/test_weights.tcl
	$(PYTHON_EXE) tests/test_kit_rules.py
	tclsh tests/test_power.tcl
	tclsh tests/test_spectrum.tcl
	tclsh tests/test_linearity.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_block_fits.tcl
	tclsh tests/test_agreement.tcl

rules: layout
	$(PYTHON_EXE) tools/kit_rules.py build/gds/cdac_side.gds cdac_side > build/gds/kit_rules.txt; \
		status=$$?; cat build/gds/kit_rules.txt; exit $$status

# The converter's sign-off is the long one. Every other configuration needs only
# the netlists and the layout, so it runs while the flow, the tests and the rule
# script run, into a log of its own that is printed after the converter's report;
# a missing exit status fails.
MAIN_CONFIG := signoff/adc.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

check: netlists layout logic
	@rm -rf build/check && mkdir -p build/check
	@for config in $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
	done; \
	status=0; \
	$(MAKE) --no-print-directory flow test rules || status=1; \
	if [ $$status = 0 ]; then \
		echo "signoff run $(MAIN_CONFIG)"; \
		signoff run $(MAIN_CONFIG) || status=1; \
	fi; \
	wait; \
	for config in $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat build/check/$$name.log; \
		test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

# SWEEPS OUTSIDE CI
sweep: netlists logic
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/adc.toml dac_settling --corner $$corner; \
	done

# Each bench runs its crossings in turn, because signoff sim empties the bench's
# run folder at every start; the four benches run side by side.
CROSSINGS := ss_hot_low ff_cold_high ff_hot_low sf_cold sf_hot fs_cold fs_hot ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := comparator dac_settling sampler leakage

# Whole-converter sets with the logic as stdcell transistors at ss_cold and ff_hot
corner-sets: netlists layout logic
	rm -rf build/corner_sets && mkdir -p build/corner_sets
	for bench in dc_fast_stdcell dc_slow_stdcell; do \
		( for corner in ss_cold ff_hot; do \
			signoff sim sweeps/corners.toml $$bench --corner $$corner --samples 0 > build/corner_sets/$$bench.$$corner.log 2>&1; \
		done ) & \
	done; wait
	grep -h "^row " build/corner_sets/*.log

delay-search: netlists layout logic
	tclsh sweeps/delay_search.tcl

crossings: netlists
	mkdir -p build/crossings
	rm -f $(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).*.log)
	for bench in $(CROSSING_BENCHES); do \
		( for corner in $(CROSSINGS); do \
			signoff sim sweeps/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1; \
		done ) & \
	done; wait
	tclsh tools/crossings_table.tcl build/crossings > build/crossings/table.rst
	cat build/crossings/table.rst

# PLOTS (OUTSIDE CI)
# The power figures are taken from the typical stdcell runs in their default
# folders, as "make typical" and signoff sim leave them, unless build/plots/power.txt
# is newer or the only one there.
PLOTS := build/plots
PLOT_ENV := build/plotenv
STDCELL_LOGS := $(foreach mode,fast slow,build/signoff/adc.sim.dc_$(mode)_stdcell/spec/dc_$(mode)_stdcell/tt/command.log)

.PHONY: plots

plots: netlists layout $(PLOT_ENV)/installed $(PLOTS)/power.txt
	signoff sim signoff/adc.toml model --corner tt --samples 0 --out $(PLOTS)/model_run
	tclsh tools/model_curves.tcl $(PLOTS)/model_run/spec/model/tt/model_params.txt $(PLOTS)
	signoff sim signoff/adc.toml comparator --corner tt --samples 0 --out $(PLOTS)/comparator_run
	tclsh sweeps/comparator_sweep.tcl $(PLOTS)/comparator_run $(PLOTS)/comparator_decision.txt
	$(PLOT_ENV)/bin/python doc/plots.py --out doc --dnl-inl $(PLOTS)/model_dnl_inl.txt \
		--spectrum $(PLOTS)/model_spectrum.txt --comparator $(PLOTS)/comparator_decision.txt \
		--power $(PLOTS)/power.txt

$(PLOT_ENV)/installed:
	python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install matplotlib==3.11.2 numpy==2.4.6
	touch $@

$(PLOTS)/power.txt: $(wildcard $(STDCELL_LOGS))
	mkdir -p $(PLOTS)
	for mode in fast slow; do \
		log=build/signoff/adc.sim.dc_$${mode}_stdcell/spec/dc_$${mode}_stdcell/tt/command.log; \
		test -s $$log || { echo "plots: no $$log; run dc_$${mode}_stdcell at tt or write $@" >&2; exit 1; }; \
		sed -n "s/^power_\([a-z_]*uw\) *=/$${mode}_power_\1 =/p" $$log; \
	done > $@.part
	mv $@.part $@

clean:
	rm -rf build
