# lirsense ciia build

ifndef PDK_ROOT
$(error PDK_ROOT must point at the installed kits)
endif
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ciia_bias ciia_buffer ciia_tia ciia_dac ciia_comp
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists rtl model layout layout-png unit flow signoff test ramp-slow crossings records datasheet clean

CONFIGS := signoff/ciia.toml signoff/ciia_skew.toml signoff/ciia_buffer.toml signoff/ciia_tia.toml signoff/ciia_dac.toml signoff/ciia_comp.toml

# Build, then run the whole-circuit bench once at tt without mismatch
all: netlists rtl layout
	@echo "make: whole circuit at tt, 27 C, 2 pF of wiring, no mismatch (about a minute on one core)"
	@signoff sim signoff/ciia.toml whole --corner tt --samples 0 --at temp=27 --at cwire=2e-12 > build/whole_tt.log 2>&1 \
	  || { tail -5 build/whole_tt.log; exit 1; }
	@echo "make: rows of the whole bench, each at that one condition (log in build/whole_tt.log)"
	@paste -d '|' <(tail -n +2 build/signoff/ciia.sim.whole/spec/values.csv) \
	    <(tail -n +3 build/signoff/ciia.sim.whole/spec/table.md) \
	  | awk -F'|' -f benches/whole_rows.awk

# Netlist each leaf as a subcircuit
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@echo "make: netlisting $*"
	@mkdir -p build/xschem $(HOME)/.xschem
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Compile the calibration logic for d_cosim
rtl: build/rtl/ciia_cal.vvp

build/rtl/ciia_cal.vvp: rtl/ciia_cal.sv
	@echo "make: compiling the calibration logic"
	@mkdir -p build/rtl
	@iverilog -g2012 -Wall -o $@ $<

# Compile the Verilog-A model of the core
model: build/model/ciia_amp.osdi

build/model/ciia_amp.osdi: model/ciia_amp.va
	@mkdir -p build/model
	@echo "make: compiling the Verilog-A model"
	@openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# Draw each leaf that has a layout script in Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(filter-out layout/devices.tcl,$(wildcard layout/ciia_*.tcl)))

layout: $(patsubst %,build/layout/%.gds,$(DRAWN))

build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@echo "make: drawing $* in Magic"
	@mkdir -p build/layout
	@rm -f $@
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Picture of the drawn core for the documents
layout-png: layout
	klayout -zz -r layout/render.py

# Test measurement code
unit:
	python3 -m pytest -q tests

# Take the calibration logic through the stock OpenROAD flow into build/flow
flow:
	python3 flow/run.py

# Sign off every configuration, all six side by side so that the short ones fill
# the cores while the amplifier's runs, then print each log once its run has ended
SIGNOFF_JOBS ?= 8
signoff: netlists rtl model layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  rm -f build/$$name.signoff.status; \
	  echo "signoff run $$config started, log in build/$$name.signoff.log"; \
	  ( signoff run $$config -j $(SIGNOFF_JOBS) > build/$$name.signoff.log 2>&1; \
	    echo $$? > build/$$name.signoff.status; \
	    echo "signoff run $$config ended after $$SECONDS s: $$(tail -n 1 build/$$name.signoff.log)" ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "=== signoff run $$config"; \
	  cat build/$$name.signoff.log; \
	  [ "$$(cat build/$$name.signoff.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: netlists rtl model unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "$$config: $$(tail -n 1 build/$$(basename $$config .toml).signoff.log)"; done

# Run a 1 ms supply ramp with enable high, outside CI
# Pick the corner and the mismatch samples with CORNER=ss_cold SAMPLES=4
CORNER ?= tt
SAMPLES ?= 0
ramp-slow: netlists rtl layout
	signoff sim signoff/ciia.toml ramp_slow -j 1 --corner $(CORNER) --at vdd=1.62 --samples $(SAMPLES) --out build/ramp_slow/$(CORNER)

# Long records on the fitted model, outside CI, into doc/records
# CORNER=ss_cold runs one corner; without it the five corners run in turn
RECORD_CORNERS = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),tt ss_cold ff_hot ff_hot_res_high ss_cold_res_low)
records: netlists rtl model layout
	@for corner in $(RECORD_CORNERS); do \
	  signoff sim signoff/ciia.toml model --corner $$corner --samples 0 -j 2 --out build/records/$$corner || exit 1; \
	  python3 benches/records.py --corner $$corner --run build/records/$$corner || exit 1; \
	done

# Run each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlists rtl layout
	python3 benches/crossings.py --record doc/crossings.md

# Run the curve benches at each corner and plot the datasheet's curves, outside CI
# Every corner runs at icm 20 uA and 2 pF of wiring, at its own temperature, and CMRR
# runs its 16 mismatch samples at 1.62 V at tt and at its worst corner.
DATASHEET_CORNERS := tt:27 ss_cold:-20 ff_hot:85 ff_hot_res_high:85 ss_cold_res_low:-20
JOBS ?= 2
datasheet: netlists rtl layout
	@for entry in $(DATASHEET_CORNERS); do \
	  corner=$${entry%%:*}; temp=$${entry#*:}; \
	  for bench in rt ac noise whole; do \
	    signoff sim signoff/ciia.toml $$bench -j $(JOBS) --corner $$corner --samples 0 \
	      --at curves=1 --at icm=2e-5 --at cwire=2e-12 --at temp=$$temp \
	      --out build/datasheet/$$bench-$$corner > build/datasheet.$$bench-$$corner.log 2>&1 \
	      || { tail -5 build/datasheet.$$bench-$$corner.log; exit 1; }; \
	    echo "datasheet: $$bench at $$corner"; \
	  done; \
	done
	@for corner in tt ss_cold_res_low; do \
	  signoff sim signoff/ciia.toml cmrr -j $(JOBS) --corner $$corner --samples 16 \
	    --at curves=1 --at icm=2e-5 --at cwire=2e-12 --at vdd=1.62 \
	    --out build/datasheet/cmrr-$$corner > build/datasheet.cmrr-$$corner.log 2>&1 \
	    || { tail -5 build/datasheet.cmrr-$$corner.log; exit 1; }; \
	  echo "datasheet: cmrr at $$corner, 16 samples"; \
	done
	python3 doc/plots.py build/datasheet doc

clean:
	rm -rf build
