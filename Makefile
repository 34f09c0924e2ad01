# GREST setpoint hold

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := grest_bootswitch grest_holdcap grest_buffer grest_comparator grest_trimdac
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM    := build/rtl/grest_ctrl_cosim.vvp build/rtl/grest_array_cosim.vvp
CONFIG   := signoff/grest.toml
JOBS     ?= $(shell nproc)

.PHONY: all netlists rtl lvs sim-typ corners cal test signoff ci layout layout-png extract model datasheet crossed clean

all: netlists rtl lvs layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || (echo "$@: xschem wrote no subcircuit $*"; rm -f $@; exit 1)

rtl: $(COSIM)

build/rtl/grest_ctrl_cosim.vvp: rtl/grest_ctrl.sv rtl/grest_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/grest_array_cosim.vvp: rtl/grest_ctrl.sv rtl/grest_sequencer.sv rtl/grest_array.sv rtl/grest_array_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

sim-typ: all
	signoff sim $(CONFIG) hold --corner tt --samples 0

corners: all
	signoff sim -j $(JOBS) $(CONFIG) hold acquisition droop psrr stability trim comparator --corner tt,ss_cold,ff_hot
	signoff sim -j $(JOBS) signoff/grest_leaves.toml range --corner tt,ss_cold,ff_hot

cal: all
	signoff sim -j $(JOBS) $(CONFIG) hold --corner tt,ss_cold,ff_hot --samples 0 > build/cal.log
	grep -E '^hold|calibration' build/cal.log

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# CI: unit tests, then every configuration in signoff/ whole; the pending list is printed first.
# The configurations run side by side. grest.toml takes every core and the short ones one each,
# so they fill the gaps of its long benches without crowding the cores, and each log is printed
# once its run has ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SMALL_JOBS ?= 1

ci: all
	python3 -m pytest -q tests
	cat signoff/pending
	@mkdir -p build/ci
	@status=0; runs=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		jobs=$(SMALL_JOBS); [ $$config = $(CONFIG) ] && jobs=$(JOBS); \
		signoff run -j $$jobs $$config > build/ci/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	for run in $$runs; do \
		name=$${run#*:}; \
		if wait $${run%%:*}; then result=passed; else result=failed; status=1; fi; \
		echo "== signoff run signoff/$$name.toml: $$result"; cat build/ci/$$name.log; \
	done; \
	exit $$status

# Drawn blocks: grest_core's LVS netlist from its leaves, each block drawn by its own Magic script
BLOCKS      := grest_core grest_comparator grest_trimdac
CORE_LEAVES := grest_bootswitch grest_holdcap grest_buffer
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

lvs: build/lvs/grest_core.spice

build/lvs/grest_core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/grest_core.spice
	@mkdir -p build/lvs
	cat $^ > $@

layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/procs.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > $*.log 2>&1 || (tail -20 $*.log; exit 1)
	@test -s $@ || (echo "$@: Magic wrote no layout"; tail -20 build/layout/$*.log; exit 1)

extract: layout lvs netlists
	signoff extract signoff/grest_core.toml grest_core
	signoff extract signoff/grest_comparator.toml grest_comparator
	signoff extract signoff/grest_trimdac.toml grest_trimdac

# Pictures of the drawn blocks for the documents, by KLayout's Python module
PYTHON_EXE ?= python3
define LAYOUT_PNG
import os, sys
import klayout.lay as lay
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(sys.argv[1], 0)
view.load_layer_props(os.path.expandvars("$$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 860)
endef
export LAYOUT_PNG

layout-png: $(BLOCKS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds
	$(PYTHON_EXE) -c "$$LAYOUT_PNG" $< $@

# Three cells of the array on one shared line, at the three corners, outside CI
.PHONY: array array-flow
array: all
	signoff run -j 3 signoff/array/grest_array.toml

# grest_sequencer with 64 grest_ctrl through the OpenROAD flow, outside CI
array-flow:
	signoff run signoff/array/grest_array_flow.toml

# Real-number model: block runs at tt, the model in Icarus, agreement with the hold deck
model: all
	signoff sim -j 2 $(CONFIG) model model_draws --corner tt

# Datasheet from the last sign-off run of grest.toml and a schematic run of the same benches
RUN           ?= build/signoff/grest
SCHEMATIC_RUN ?= build/schematic
RUN_NAME      ?=

datasheet: $(RUN)/spec/values.csv $(SCHEMATIC_RUN)/spec/values.csv
	python3 -m grest.datasheet --run $(RUN) --schematic-run $(SCHEMATIC_RUN) $(if $(RUN_NAME),--run-name "$(RUN_NAME)")

$(RUN)/spec/values.csv:
	@echo "make datasheet: no sign-off run in $(RUN); run make signoff first"; exit 1

$(SCHEMATIC_RUN)/spec/values.csv: | all
	signoff sim -j $(JOBS) --schematic --out $(SCHEMATIC_RUN) $(CONFIG) hold acquisition droop psrr stability current

# Crossed corners of supply, temperature and process, outside CI; misses stand in signoff/pending
crossed: all
	signoff run -j $(JOBS) signoff/crossed/grest_crossed_leaves.toml
	signoff run -j $(JOBS) signoff/crossed/grest_crossed.toml

clean:
	rm -rf build
