* saftemp: BJT hotspot temperature sensor with a 10-bit SAR
.include ptat_core.spice
.include ptat_amp.spice
.include startup.spice
.include ptat_out.spice
.include input_mux.spice
.include cdac.spice
.include vcm_ref.spice
.include comparator.spice
.include ../build/rtl/sar_ctrl.spice

.subckt saftemp VDD VSS VREF CLK RST_N DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 CH VALID

* front end
Xcore gp vq1 vr1 bias VDD VSS ptat_core
Xamp vq1 vr1 bias gp VDD VSS ptat_amp
Xstart gp vr1 bias VDD VSS startup
Xout VDD VSS gp vptat vbe ptat_out

* converter
Xmux vptat vbe sel vin VDD VSS input_mux
Xdac vin VREF top vcm track top_sample dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 VDD VSS cdac
Xvcm VREF vcm top_sample boost VDD VSS vcm_ref
Xcmp top vcm cmp_clk ln cmp cmp_bar VDD VSS comparator

* controller, synthesised from rtl/sar_ctrl.sv
Xctrl CLK RST_N cmp sel track top_sample boost ln cmp_clk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 CH VALID VDD VSS sar_ctrl

.ends saftemp
