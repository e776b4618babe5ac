XSCHEM_CELLS := bootstrap_switch comparator cdac_side ref_decap
NETLISTS := $(patsubst %,build/xschem/%.spice,$(XSCHEM_CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o ../build/xschem

.PHONY: all netlists logic typical test check sweep clean

all: netlists logic typical

# NETLISTS
netlists: $(NETLISTS)

xschem/cdac_side.sch: tools/gen_cdac_side.tcl
	tclsh tools/gen_cdac_side.tcl

build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) $*.sch > /dev/null
	test -s $@

# LOGIC
logic: build/logic/sar_logic.spice

build/logic/sar_logic.spice: rtl/sar_logic.sv synth/synth.tcl synth/spice_netlist.tcl
	TMPDIR=/tmp yosys -q -c synth/synth.tcl
	tclsh synth/spice_netlist.tcl

# TYPICAL CONVERSION
typical: netlists logic
	signoff sim signoff/adc.toml dc_fast --corner tt

# TESTS AND SIGN-OFF
test: logic
	tclsh tests/test_endpoint.tcl
	tclsh tests/test_power.tcl
	tclsh tests/test_spectrum.tcl
	tclsh tests/run_logic_reset.tcl

check: netlists logic test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# SWEEPS OUTSIDE CI
sweep: netlists logic
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/adc.toml dac_settling --corner $$corner; \
	done

clean:
	rm -rf build
