# Timing constraints of sar_ctrl
current_design sar_ctrl

create_clock -name clk -period 100 [get_ports clk]
# cmp_clk is forwarded to the comparator, so it is a clock of its own at its port, and cmp counts from its edge there.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -edges {2 3 4} [get_ports cmp_clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 20 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]

# The comparator decides while cmp_clk is high, so its answer counts from the rising edge of cmp_clk at its port.
set_input_delay -clock cmp_clk -max 40 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0 [get_ports cmp]

# Outputs launched on the falling edge keep 10 ns to the rising one.
set switched [get_ports {sel track top_sample boost ln dac[*] dout[*] ch valid}]
set_output_delay {*}$outside -max 40 $switched
set_output_delay {*}$outside -min 0 $switched
