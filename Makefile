# lirsense ciia build

ifndef PDK_ROOT
$(error PDK_ROOT must point at the installed kits)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ciia_bias ciia_buffer ciia_tia ciia_dac ciia_comp
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists rtl unit signoff test ramp-slow clean

# Build, then run the whole-circuit bench at tt
all: netlists rtl
	signoff sim signoff/ciia.toml whole --corner tt

# Netlist each leaf as a subcircuit
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Compile the calibration logic for d_cosim
rtl: build/rtl/ciia_cal.vvp

build/rtl/ciia_cal.vvp: rtl/ciia_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# Test measurement code
unit:
	python3 -m pytest -q tests

# Sign off every configuration
signoff: netlists rtl
	@for config in signoff/ciia.toml; do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: netlists rtl unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Run a 1 ms supply ramp with enable high, outside CI
ramp-slow: netlists rtl
	signoff sim signoff/ciia.toml ramp_slow --corner tt --at vdd=1.62

clean:
	rm -rf build
