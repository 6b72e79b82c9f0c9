PDK_ROOT ?= /opt/pdk
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONTROLLER := build/rtl/kisrail_ctrl.spice
DRAWN := $(patsubst layout/%.py,%,$(wildcard layout/kisrail_*.py))
GDS := $(DRAWN:%=build/gds/%.gds)
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# Close views of the core in um: the input quad and the resistor array
CORE_QUAD := 30,103,78,142
CORE_ARRAY := -4,81,28,169
KLAYOUT := KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz

.PHONY: all channel controller layout picture lvs-klayout nodeset crossings transitions flow linearity ripple plots test unit signoff clean

all: channel

controller: $(CONTROLLER)

$(CONTROLLER): rtl/kisrail_ctrl.sv scripts/synth_ctrl.tcl scripts/ctrl_netlist.py
	mkdir -p build/rtl
	yosys -q -c scripts/synth_ctrl.tcl -l build/rtl/synth.log
	python3 scripts/ctrl_netlist.py build/rtl/kisrail_ctrl.json $(STDCELL_SPICE) $@

layout: $(GDS)

# The kit's PCell library writes fixed file names in TMPDIR, so each drawing gets its own.
build/gds/%.gds: layout/%.py layout/draw.py
	mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -r $< -rd output=$@

# The committed pictures, drawn again from the layouts
picture: $(GDS)
	for cell in $(DRAWN); do \
	  $(KLAYOUT) -r layout/picture.py -rd gds=build/gds/$$cell.gds -rd output=layout/$$cell.png || exit 1; done
	$(KLAYOUT) -r layout/picture.py -rd gds=build/gds/kisrail_core.gds -rd output=layout/kisrail_core_quad.png \
	  -rd window=$(CORE_QUAD) -rd width=900
	$(KLAYOUT) -r layout/picture.py -rd gds=build/gds/kisrail_core.gds -rd output=layout/kisrail_core_array.png \
	  -rd window=$(CORE_ARRAY) -rd width=700

build/lvs/%.cdl: spice/%.spice spice/%.ties layout/cdl.py
	python3 layout/cdl.py spice/$*.spice $@ spice/$*.ties

build/lvs/kisrail_core.cdl: spice/kisrail_ota.spice

lvs-klayout: $(GDS) $(DRAWN:%=build/lvs/%.cdl)
	for cell in $(DRAWN); do \
	  python3 layout/klayout_lvs.py build/gds/$$cell.gds build/lvs/$$cell.cdl $$cell build/lvs/klayout/$$cell || exit 1; done

# Solver starting values, committed; rerun after a change that moves the operating point.
nodeset: $(CONTROLLER) $(GDS)
	python3 scripts/nodeset.py

# Outside CI: each block's shortest bench at the crossings, recorded in build/crossings/
crossings: $(CONTROLLER) $(GDS)
	python3 scripts/crossings.py

# Outside CI: every mode transition at 50 MHz and 1 MHz, at tt and ss_hot
transitions: $(CONTROLLER) $(GDS)
	signoff sim signoff/kisrail.toml transitions --corner tt,ss_hot --at chain=1,2 --samples 0 --out build/transitions

# The controller through the stock OpenROAD flow, outside signoff, in build/flow/
flow:
	python3 scripts/flow.py build/flow

# Outside CI: the transfer in 0.5 mV steps on the transistors, and 1 ms of switching load with
# rail ripple on the model, at every corner
RECORDS := tests/records/kisrail_records.toml
CORNERS := tt,ss_cold,ss_hot,ff_cold

linearity: $(CONTROLLER) $(GDS)
	signoff sim $(RECORDS) linearity --corner $(CORNERS) --samples 0 --out build/records/linearity

ripple: $(CONTROLLER) $(GDS)
	signoff sim $(RECORDS) ripple --corner $(CORNERS) --samples 0 --out build/records/ripple

# The datasheet's curves, from runs at tt (20 mismatch samples for the trim)
plots: $(CONTROLLER) $(GDS)
	signoff sim $(RECORDS) linearity rejection step --corner tt --samples 0 --out build/plots/curves
	signoff sim signoff/kisrail.toml trim --corner tt --samples 20 --out build/plots/trim
	python3 scripts/plots.py build/plots doc/plots

channel: $(CONTROLLER) $(GDS)
	signoff sim signoff/kisrail.toml channel --corner tt --samples 0

unit: $(CONTROLLER) $(GDS)
	python3 -m pytest -q tests

signoff: $(CONTROLLER) $(GDS)
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: unit lvs-klayout signoff

clean:
	rm -rf build spec
