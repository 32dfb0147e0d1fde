saftemp whole sensor: two pairs from reset, the controller as logic with its port cells on transistors
* benches/sensor.py puts the corner's models, the cells and the starting point ahead of this body.

* KLU, because Sparse 1.3 found no operating point for the whole sensor without a starting point. The tolerances
* are those of the runs that went through. The 1 TOhm shunt on every node stopped a timestep too small at a
* low-noise decision at slow_cold, where a singular matrix named a floating node inside a DAC slice's NOR stack.
* It leaks 0.6 pA from the held top plate, a drift of 0.3 uV over a conversion.
.options method=gear reltol=1e-3 abstol=1e-8 klu rshunt=1e12

* supply and reference through their source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Vreference vref_source 0 {vref}
Rreference vref_source vref 10

* The controller's port cells and the host's inputs sit on a supply of their own, so that the analog supply
* current leaves them out. The controller's power comes from its transistor replay.
Vlogic vdd_logic_source 0 {vdd}
Rlogic vdd_logic_source vdd_logic 1

* 10 MHz clock with 100 ps edges; reset ends between edges
Vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Rclock clock_source clk 50
Vreset reset_source 0 pwl(0 0 100n 0 100.1n {vdd})
Rreset reset_source rst_n 50

Xanalog vdd 0 vref sel track top_sample boost ln cmp_clk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 cmp
+ saftemp_analog
Xctrl clk rst_n cmp sel track top_sample boost ln cmp_clk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 ch valid vdd_logic 0 sar_ctrl_logic

* host inputs
Xload0 host0 dout0 vdd_logic 0 sg13g2_inv_1
Xload1 host1 dout1 vdd_logic 0 sg13g2_inv_1
Xload2 host2 dout2 vdd_logic 0 sg13g2_inv_1
Xload3 host3 dout3 vdd_logic 0 sg13g2_inv_1
Xload4 host4 dout4 vdd_logic 0 sg13g2_inv_1
Xload5 host5 dout5 vdd_logic 0 sg13g2_inv_1
Xload6 host6 dout6 vdd_logic 0 sg13g2_inv_1
Xload7 host7 dout7 vdd_logic 0 sg13g2_inv_1
Xload8 host8 dout8 vdd_logic 0 sg13g2_inv_1
Xload9 host9 dout9 vdd_logic 0 sg13g2_inv_1
Xload_ch host_ch ch vdd_logic 0 sg13g2_inv_1
Xload_valid host_valid valid vdd_logic 0 sg13g2_inv_1

.control
save v(vdd_source) v(vref_source) i(vsupply) i(vreference) v(clk) v(rst_n) v(cmp) v(ch) v(valid)
+ v(sel) v(track) v(top_sample) v(boost) v(ln) v(cmp_clk)
+ v(dac0) v(dac1) v(dac2) v(dac3) v(dac4) v(dac5) v(dac6) v(dac7) v(dac8) v(dac9)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(xanalog.vptat) v(xanalog.vbe) v(xanalog.vin) v(xanalog.vcm) v(xanalog.top)
* The step is held to 0.2 ns. With 0.3 ns or more, ngspice stops with a timestep too small at a low-noise decision
* or a clock edge.
tran 0.2n 6.6u 0 0.2n
if length(time) < 100
  echo "sensor: transient did not run"
  quit 1
end
let vptat = v(xanalog.vptat)
let vbe = v(xanalog.vbe)
let vin = v(xanalog.vin)
let vcm = v(xanalog.vcm)
let top = v(xanalog.top)
let i_supply = i(vsupply)
let i_reference = i(vreference)
set wr_singlescale
set wr_vecnames
set wr_precision = 9
wrdata sensor.txt vdd_source vref_source i_supply i_reference vptat vbe vin vcm top
+ clk rst_n cmp sel track top_sample boost ln cmp_clk
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 ch valid
.endc
.end
