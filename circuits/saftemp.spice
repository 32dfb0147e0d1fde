* saftemp: BJT hotspot temperature sensor with a 10-bit SAR
* The blocks are in their own files, and the controller is the netlist that make rtl-netlist writes.

.subckt saftemp VDD VSS VREF CLK RST_N DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 CH VALID
Xanalog VDD VSS VREF sel track top_sample boost ln cmp_clk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 cmp
+ saftemp_analog
Xctrl CLK RST_N cmp sel track top_sample boost ln cmp_clk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 CH VALID VDD VSS sar_ctrl
.ends saftemp

.subckt saftemp_analog VDD VSS VREF SEL TRACK TOP_SAMPLE BOOST LN CMP_CLK DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 DAC6 DAC7
+ DAC8 DAC9 CMP

* front end
Xcore gp vq1 vr1 bias VDD VSS ptat_core
Xamp vq1 vr1 bias gp VDD VSS ptat_amp
Xstart gp vr1 bias VDD VSS startup
Xout VDD VSS gp vptat vbe ptat_out

* converter
Xmux vptat vbe SEL vin VDD VSS input_mux
Xdac vin VREF top vcm TRACK TOP_SAMPLE DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 DAC6 DAC7 DAC8 DAC9 VDD VSS cdac
Xvcm VREF vcm top TOP_SAMPLE BOOST VDD VSS vcm_ref
Xcmp top vcm CMP_CLK LN CMP cmp_bar VDD VSS comparator

.ends saftemp_analog
