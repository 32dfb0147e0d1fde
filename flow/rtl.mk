# SAR controller: netlist for the transistor benches and the Icarus benches

PDK_ROOT ?= /opt/pdk
RTL_BUILD := build/rtl
RTL_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: rtl-netlist logic logic-gates

rtl-netlist: $(RTL_BUILD)/sar_ctrl.spice $(RTL_BUILD)/sar_ctrl_logic.spice $(RTL_BUILD)/sar_ctrl_cosim.vvp

$(RTL_BUILD)/sar_ctrl.json: rtl/sar_ctrl.sv flow/synth.tcl
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp RTL_BUILD=$(RTL_BUILD) yosys -q -l $(RTL_BUILD)/synth.log -c flow/synth.tcl

$(RTL_BUILD)/sar_ctrl_core.v: $(RTL_BUILD)/sar_ctrl.json

$(RTL_BUILD)/sar_ctrl.spice: $(RTL_BUILD)/sar_ctrl.json flow/netlist_to_spice.py
	python3 flow/netlist_to_spice.py $< $(RTL_CELLS) -o $@

# The controller as logic inside ngspice, for the whole-sensor bench
$(RTL_BUILD)/sar_ctrl_logic.spice $(RTL_BUILD)/sar_ctrl_cosim.v &: $(RTL_BUILD)/sar_ctrl.json flow/logic_wrapper.py flow/netlist_to_spice.py
	python3 flow/logic_wrapper.py $< $(RTL_CELLS) --spice $(RTL_BUILD)/sar_ctrl_logic.spice --verilog $(RTL_BUILD)/sar_ctrl_cosim.v

# The kit's cell models carry specify blocks that Icarus can't parse, and the logic runs without delays.
$(RTL_BUILD)/sar_ctrl_cosim.vvp: $(RTL_BUILD)/sar_ctrl_cosim.v $(RTL_BUILD)/sar_ctrl_core.v
	iverilog -g2012 -gno-specify -o $@ $(CELL_MODELS)/sg13g2_udp.v $(CELL_MODELS)/sg13g2_stdcell.v $(RTL_BUILD)/sar_ctrl_core.v $<

logic:
	python3 tests/logic/run.py

# The same benches on the synthesised netlist, with the kit's zero-delay cell models
logic-gates: $(RTL_BUILD)/sar_ctrl.json
	python3 tests/logic/run.py --netlist $(RTL_BUILD)/sar_ctrl_syn.v
