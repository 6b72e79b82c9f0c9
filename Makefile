PDK_ROOT ?= /opt/pdk
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONTROLLER := build/rtl/kisrail_ctrl.spice

.PHONY: all channel controller test unit signoff clean

all: channel

controller: $(CONTROLLER)

$(CONTROLLER): rtl/kisrail_ctrl.sv scripts/synth_ctrl.tcl scripts/ctrl_netlist.py
	mkdir -p build/rtl
	yosys -q -c scripts/synth_ctrl.tcl -l build/rtl/synth.log
	python3 scripts/ctrl_netlist.py build/rtl/kisrail_ctrl.json $(STDCELL_SPICE) $@

channel: $(CONTROLLER)
	signoff sim signoff/kisrail.toml channel --corner tt --samples 0

unit: $(CONTROLLER)
	python3 -m pytest -q tests

signoff: $(CONTROLLER)
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

clean:
	rm -rf build spec
