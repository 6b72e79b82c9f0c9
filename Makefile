PDK_ROOT ?= /opt/pdk
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONTROLLER := build/rtl/kisrail_ctrl.spice
CORE_GDS := build/gds/kisrail_core.gds
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_CDL := build/lvs/kisrail_core.cdl

.PHONY: all channel controller layout picture lvs-klayout nodeset crossings transitions flow linearity ripple plots test unit signoff clean

all: channel

controller: $(CONTROLLER)

$(CONTROLLER): rtl/kisrail_ctrl.sv scripts/synth_ctrl.tcl scripts/ctrl_netlist.py
	mkdir -p build/rtl
	yosys -q -c scripts/synth_ctrl.tcl -l build/rtl/synth.log
	python3 scripts/ctrl_netlist.py build/rtl/kisrail_ctrl.json $(STDCELL_SPICE) $@

layout: $(CORE_GDS)

# The committed picture of the core, drawn again with the layout
picture:
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r scripts/layout_core.py -rd output=$(CORE_GDS) -rd picture=scripts/layout_core.png

$(CORE_GDS): scripts/layout_core.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r scripts/layout_core.py -rd output=$@

$(CORE_CDL): spice/kisrail_core.spice spice/kisrail_ota.spice spice/kisrail_core.ties scripts/core_cdl.py
	python3 scripts/core_cdl.py spice/kisrail_core.spice $@ spice/kisrail_core.ties

lvs-klayout: $(CORE_GDS) $(CORE_CDL)
	python3 scripts/klayout_lvs.py $(CORE_GDS) $(CORE_CDL) kisrail_core build/lvs/klayout

# Solver starting values, committed; rerun after a change that moves the operating point.
nodeset: $(CONTROLLER) $(CORE_GDS)
	python3 scripts/nodeset.py

# Outside CI: each block's shortest bench at the crossings, recorded in build/crossings/
crossings: $(CONTROLLER) $(CORE_GDS)
	python3 scripts/crossings.py

# Outside CI: every mode transition at 50 MHz and 1 MHz, at tt and ss_hot
transitions: $(CONTROLLER) $(CORE_GDS)
	signoff sim signoff/kisrail.toml transitions --corner tt,ss_hot --at chain=1,2 --samples 0 --out build/transitions

# The controller through the stock OpenROAD flow, outside signoff, in build/flow/
flow:
	python3 scripts/flow.py build/flow

# Outside CI: the transfer in 0.5 mV steps on the transistors, and 1 ms of switching load with
# rail ripple on the model, at every corner
RECORDS := tests/records/kisrail_records.toml
CORNERS := tt,ss_cold,ss_hot,ff_cold

linearity: $(CONTROLLER) $(CORE_GDS)
	signoff sim $(RECORDS) linearity --corner $(CORNERS) --samples 0 --out build/records/linearity

ripple: $(CONTROLLER) $(CORE_GDS)
	signoff sim $(RECORDS) ripple --corner $(CORNERS) --samples 0 --out build/records/ripple

# The datasheet's curves, from runs at tt (20 mismatch samples for the trim)
plots: $(CONTROLLER) $(CORE_GDS)
	signoff sim $(RECORDS) linearity rejection step --corner tt --samples 0 --out build/plots/curves
	signoff sim signoff/kisrail.toml trim --corner tt --samples 20 --out build/plots/trim
	python3 scripts/plots.py build/plots doc/plots

channel: $(CONTROLLER) $(CORE_GDS)
	signoff sim signoff/kisrail.toml channel --corner tt --samples 0

unit: $(CONTROLLER) $(CORE_GDS)
	python3 -m pytest -q tests

signoff: $(CONTROLLER) $(CORE_GDS)
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: unit lvs-klayout signoff

clean:
	rm -rf build spec
