# Synthesis of sar_ctrl to the sg13g2 standard cells, run from the project root with yosys -c
yosys -import

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl
if {[info exists ::env(RTL_BUILD)]} { set out $::env(RTL_BUILD) }

# Cells kept out of the netlist
# Scan, latch, clock-gate, tristate and delay cells have no place in the mapped logic, and the 16x drives are wasted on
# it. The comparator's clock gate is the RTL's own instance of sg13g2_lgcp_1, which no mapping pass touches.
set avoid {sg13g2_sdf* sg13g2_dl* sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_ebufn_* sg13g2_einvn_*
  sg13g2_antennanp sg13g2_tie* sg13g2_fill_* sg13g2_decap_* sg13g2_dfrbp_2 sg13g2_dfrbpq_2 sg13g2_*_16}
set dont_use {}
foreach cell $avoid { lappend dont_use -dont_use $cell }

read_liberty -lib $liberty
read_slang rtl/sar_ctrl.sv
hierarchy -check -top sar_ctrl
synth -top sar_ctrl -flatten

# Registers, then logic
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
# The clock gate must come through as the kit's cell, or static timing has no gate to check.
select -assert-count 1 t:sg13g2_lgcp_1

# Core without port buffers, for the logic simulation inside ngspice
yosys rename sar_ctrl sar_ctrl_core
write_verilog -noattr $out/sar_ctrl_core.v
yosys rename sar_ctrl_core sar_ctrl

# Port buffers
# Every output drives a switch driver in the analog part, and the clock and reset inputs fan out to every register.
iopadmap -bits -inpad sg13g2_buf_8 X:A -outpad sg13g2_buf_2 A:X
opt_clean -purge

check -assert
tee -o $out/stat.txt stat -liberty $liberty
write_json $out/sar_ctrl.json
write_verilog -noattr $out/sar_ctrl_syn.v
