PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)

.PHONY: all netlists rtl ctrl layout system logic crossings tests versions clean

all: netlists rtl ctrl layout

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, even with an empty HOME; a parent's netlist holds its
# slices' subcircuits, so every netlist follows every schematic
$(BUILD)/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch)
	@mkdir -p $(BUILD)/cells $${HOME:-/tmp}/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' \
		-o ../$(BUILD)/cells -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

rtl: $(BUILD)/rtl/atitherm_ctrl.vvp

# the clock gate comes from the kit's functional models
SC_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog

$(BUILD)/rtl/atitherm_ctrl.vvp: $(wildcard rtl/*.sv)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s atitherm_ctrl -o $@ \
		$(SC_VERILOG)/primitives.v $(SC_VERILOG)/sky130_fd_sc_hd.v $(wildcard rtl/*.sv)

ctrl: $(BUILD)/ctrl/atitherm_ctrl.spice

# the routed controller as kit cells at transistor level, with its wire capacitance, for the
# sleep and power benches
SC_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SC_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_FLOW := $(BUILD)/ctrl/flow
CTRL_ROUTED := $(CTRL_FLOW)/results/sky130hd/atitherm_ctrl/base

# the flow's own make must not join this one's job server
$(CTRL_ROUTED)/6_final.v: rtl/atitherm_ctrl.sv flow/config.mk flow/constraint.sdc
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME holds no OpenROAD flow"; exit 1; }
	rm -rf $(CTRL_FLOW)
	@mkdir -p $(CTRL_FLOW)
	MAKEFLAGS= make -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(CTRL_FLOW) \
		finish > $(CTRL_FLOW)/flow.log 2>&1 || { tail -20 $(CTRL_FLOW)/flow.log; exit 1; }
	@test -s $(CTRL_ROUTED)/6_final.spef || { echo "the flow wrote no 6_final.spef"; exit 1; }

$(BUILD)/ctrl/atitherm_ctrl.json: $(CTRL_ROUTED)/6_final.v
	yosys -q -l $(BUILD)/ctrl/yosys.log -p "read_liberty -lib $(SC_LIB); read_verilog $<; \
		hierarchy -check -top atitherm_ctrl; check -assert; write_json $@"

$(BUILD)/ctrl/atitherm_ctrl.spice: $(BUILD)/ctrl/atitherm_ctrl.json tools/ctrl_spice.py spice/atitherm_ctrl_cosim.spice
	python3 tools/ctrl_spice.py $< $(SC_SPICE) spice/atitherm_ctrl_cosim.spice $@ --spef $(CTRL_ROUTED)/6_final.spef

LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

# magic keeps going after a script error, so a missing gds is the only sign of one
$(BUILD)/layout/%.gds: layout/%.tcl
	@rm -f $@
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

system: all
	signoff sim signoff/atitherm.toml system --corner tt

# the controller's self-checking bench and reset test, in build/logic
logic:
	python3 -m benches.logic

# once, outside CI: the crossings of the supply, temperature and process ranges
crossings: all
	signoff run crossings/crossings.toml

tests: all
	python3 -m pytest -q tests

versions:
	sh tools/versions.sh

clean:
	rm -rf $(BUILD)
