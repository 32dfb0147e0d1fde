saftemp controller on transistors, replaying the first pair of the whole-sensor run
* benches/sensor.py puts the corner's models, the cells and the recorded comparator answer (Vanswer) ahead of this
* body.

* reltol 1e-3 alone stops at a clock edge, and abstol 1e-10 lets it through at half the time of reltol 1e-4. With the
* clock gate in the netlist abstol 1e-10 stopped at 2.75 us with a timestep too small, and 1e-11 went through
* until the array's rails changed the recorded answer; that one stopped at 3.15 us, and 1e-12 went through. With the
* answer of the low-noise front end 1e-12 stopped at 3.15 us and 1e-13 at 2.75 us. The 1 TOhm shunts of the
* whole-sensor deck take it through.
.options method=gear reltol=1e-3 abstol=1e-12 rshunt=1e12

* controller supply, measured for power; the loads sit on their own
* The rails are ideal sources: the replay only counts charge, and a rail behind 1 Ohm and 100 pF stopped the run with
* a timestep too small at a clock edge.
Vcontroller vdd_ctrl 0 {vdd}
Vloads vdd_load 0 {vdd}

* clock and reset as in the whole-sensor run, with 300 ps clock edges
* With the 100 ps edges of the whole-sensor run the step collapsed at a clock edge (550 ns at tt).
Vclock clock_source 0 pulse(0 {vdd} 50n 300p 300p 49.7n 100n)
Rclock clock_source clk 50
Vreset reset_source 0 pwl(0 0 100n 0 100.1n {vdd})
Rreset reset_source rst_n 50
Ranswer answer_source cmp 1k

Xctrl clk rst_n cmp sel track top_sample boost ln cmp_clk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 ch valid vdd_ctrl 0 sar_ctrl

* loads: the first gate that each output meets in the analog blocks, and the gate and wire capacitance beyond it
Xload_sel load_sel sel vdd_load 0 sg13g2_inv_1
Xload_track load_track track vdd_load 0 sg13g2_buf_4
Xload_top1 load_top1 top_sample vdd_load 0 sg13g2_inv_1
Xload_top2 load_top2 top_sample vdd_load 0 sg13g2_inv_1
Ctop_sample top_sample 0 10f
Xload_boost load_boost boost vdd_load 0 sg13g2_inv_1
Cboost boost 0 10f
Xload_ln load_ln ln vdd_load 0 sg13g2_inv_1
Cln ln 0 10f
Xload_clock load_clock cmp_clk vdd_load 0 sg13g2_inv_1
Ccmp_clk cmp_clk 0 20f
Xload_dac0 load_dac0 dac0 vdd_load 0 sg13g2_inv_1
Xload_dac1 load_dac1 dac1 vdd_load 0 sg13g2_inv_1
Xload_dac2 load_dac2 dac2 vdd_load 0 sg13g2_inv_1
Xload_dac3 load_dac3 dac3 vdd_load 0 sg13g2_inv_1
Xload_dac4 load_dac4 dac4 vdd_load 0 sg13g2_inv_1
Xload_dac5 load_dac5 dac5 vdd_load 0 sg13g2_inv_1
Xload_dac6 load_dac6 dac6 vdd_load 0 sg13g2_inv_1
Xload_dac7 load_dac7 dac7 vdd_load 0 sg13g2_inv_1
Xload_dac8 load_dac8 dac8 vdd_load 0 sg13g2_inv_1
Xload_dac9 load_dac9 dac9 vdd_load 0 sg13g2_inv_1
Cdac0 dac0 0 5f
Cdac1 dac1 0 5f
Cdac2 dac2 0 5f
Cdac3 dac3 0 5f
Cdac4 dac4 0 5f
Cdac5 dac5 0 5f
Cdac6 dac6 0 5f
Cdac7 dac7 0 5f
Cdac8 dac8 0 5f
Cdac9 dac9 0 5f
Xhost0 host0 dout0 vdd_load 0 sg13g2_inv_1
Xhost1 host1 dout1 vdd_load 0 sg13g2_inv_1
Xhost2 host2 dout2 vdd_load 0 sg13g2_inv_1
Xhost3 host3 dout3 vdd_load 0 sg13g2_inv_1
Xhost4 host4 dout4 vdd_load 0 sg13g2_inv_1
Xhost5 host5 dout5 vdd_load 0 sg13g2_inv_1
Xhost6 host6 dout6 vdd_load 0 sg13g2_inv_1
Xhost7 host7 dout7 vdd_load 0 sg13g2_inv_1
Xhost8 host8 dout8 vdd_load 0 sg13g2_inv_1
Xhost9 host9 dout9 vdd_load 0 sg13g2_inv_1
Xhost_ch host_ch ch vdd_load 0 sg13g2_inv_1
Xhost_valid host_valid valid vdd_load 0 sg13g2_inv_1

.control
save v(vdd_ctrl) i(vcontroller) v(clk) v(cmp)
+ v(sel) v(track) v(top_sample) v(boost) v(ln) v(cmp_clk)
+ v(dac0) v(dac1) v(dac2) v(dac3) v(dac4) v(dac5) v(dac6) v(dac7) v(dac8) v(dac9)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(ch) v(valid)
* A maximum step of 10 ns: without one, ngspice takes the print step as its largest and the run is four times
* as long.
tran 0.1n 3.36u 0 10n
if length(time) < 100
  echo "sensor_replay: transient did not run"
  quit 1
end
let i_controller = i(vcontroller)
set wr_singlescale
set wr_vecnames
set wr_precision = 9
wrdata replay.txt vdd_ctrl i_controller clk cmp sel track top_sample boost ln cmp_clk
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 ch valid
.endc
.end
