# GREST setpoint hold

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := grest_bootswitch grest_holdcap grest_buffer grest_comparator grest_trimdac
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM    := build/rtl/grest_ctrl_cosim.vvp
CONFIG   := signoff/grest.toml
JOBS     ?= $(shell nproc)

.PHONY: all netlists rtl sim-typ corners cal test signoff ci layout extract model datasheet clean

all: netlists rtl

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || (echo "$@: xschem wrote no subcircuit $*"; rm -f $@; exit 1)

rtl: $(COSIM)

$(COSIM): rtl/grest_ctrl.sv rtl/grest_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

sim-typ: all
	signoff sim $(CONFIG) hold --corner tt --samples 0

corners: all
	signoff sim -j $(JOBS) $(CONFIG) hold acquisition droop psrr stability range trim comparator --corner tt,ss_cold,ff_hot

cal: all
	signoff sim -j $(JOBS) $(CONFIG) hold --corner tt,ss_cold,ff_hot --samples 0 > build/cal.log
	grep -E '^hold|calibration' build/cal.log

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# CI: unit tests, then every configuration in signoff/ whole; the pending list is printed first
ci: all
	python3 -m pytest -q tests
	cat signoff/pending
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run -j $(JOBS) $$config || exit 1; done

layout extract model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
