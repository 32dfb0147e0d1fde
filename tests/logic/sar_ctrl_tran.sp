sar_ctrl netlist on transistors, first conversions at 10 MHz
* Run from the project root after make rtl-netlist: ngspice -b tests/logic/sar_ctrl_tran.sp

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/rtl/sar_ctrl.spice
.temp 27

* The kit's MOS models are OSDI modules, which signoff loads through its own .spiceinit.
.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
.endc
.options method=gear reltol=1e-4

* Supply, clock, reset
Vsupply supply 0 1.2
Rsupply supply vdd 1
* Bench supply decoupling: without it the stiff node vdd stops the run with 'timestep too small'.
Csupply vdd 0 100p
Vclock clock 0 pulse(0 1.2 50n 100p 100p 49.9n 100n)
Rclock clock clk 50
Vreset reset 0 pwl(0 0 220n 0 220.1n 1.2)
Rreset reset rst_n 50

* Comparator answer: high over two rising edges, low over the third, changing at falling edges
Vanswer answer 0 pulse(0 1.2 100n 100p 100p 199.9n 300n)
Ranswer answer cmp 50

Xdut clk rst_n cmp sel track top_sample boost ln cmp_clk
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 ch valid vdd 0 sar_ctrl

* Each output drives a kit inverter, as a switch driver would
Xl1 l1 sel vdd 0 sg13g2_inv_1
Xl2 l2 track vdd 0 sg13g2_inv_1
Xl3 l3 top_sample vdd 0 sg13g2_inv_1
Xl4 l4 boost vdd 0 sg13g2_inv_1
Xl5 l5 ln vdd 0 sg13g2_inv_1
Xl6 l6 cmp_clk vdd 0 sg13g2_inv_1
Xl10 l10 dac0 vdd 0 sg13g2_inv_1
Xl11 l11 dac1 vdd 0 sg13g2_inv_1
Xl12 l12 dac2 vdd 0 sg13g2_inv_1
Xl13 l13 dac3 vdd 0 sg13g2_inv_1
Xl14 l14 dac4 vdd 0 sg13g2_inv_1
Xl15 l15 dac5 vdd 0 sg13g2_inv_1
Xl16 l16 dac6 vdd 0 sg13g2_inv_1
Xl17 l17 dac7 vdd 0 sg13g2_inv_1
Xl18 l18 dac8 vdd 0 sg13g2_inv_1
Xl19 l19 dac9 vdd 0 sg13g2_inv_1
Xl20 l20 dout0 vdd 0 sg13g2_inv_1
Xl21 l21 dout1 vdd 0 sg13g2_inv_1
Xl22 l22 dout2 vdd 0 sg13g2_inv_1
Xl23 l23 dout3 vdd 0 sg13g2_inv_1
Xl24 l24 dout4 vdd 0 sg13g2_inv_1
Xl25 l25 dout5 vdd 0 sg13g2_inv_1
Xl26 l26 dout6 vdd 0 sg13g2_inv_1
Xl27 l27 dout7 vdd 0 sg13g2_inv_1
Xl28 l28 dout8 vdd 0 sg13g2_inv_1
Xl29 l29 dout9 vdd 0 sg13g2_inv_1
Xl30 l30 ch vdd 0 sg13g2_inv_1
Xl31 l31 valid vdd 0 sg13g2_inv_1

.save v(clk) v(rst_n) v(cmp) v(sel) v(track) v(top_sample) v(boost) v(ln) v(cmp_clk) v(ch) v(valid) i(Vsupply)
+ v(dac0) v(dac1) v(dac2) v(dac3) v(dac4) v(dac5) v(dac6) v(dac7) v(dac8) v(dac9)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.tran 0.1n 3.6u 0 10n

.control
set num_threads=1
run

* Clock to output delays in the first conversion, from 50 % to 50 %
meas tran sel_ns trig v(clk) val=0.6 rise=3 targ v(sel) val=0.6 rise=1
meas tran boost_fall_ns trig v(clk) val=0.6 fall=3 targ v(boost) val=0.6 fall=1
meas tran track_rise_ns trig v(clk) val=0.6 fall=3 targ v(track) val=0.6 rise=1
meas tran top_sample_fall_ns trig v(clk) val=0.6 fall=7 targ v(top_sample) val=0.6 fall=1
meas tran track_fall_ns trig v(clk) val=0.6 rise=8 targ v(track) val=0.6 fall=1
meas tran cmp_clk_rise_ns trig v(clk) val=0.6 fall=8 targ v(cmp_clk) val=0.6 rise=1
meas tran cmp_clk_fall_ns trig v(clk) val=0.6 rise=9 targ v(cmp_clk) val=0.6 fall=1
meas tran ln_ns trig v(clk) val=0.6 rise=13 targ v(ln) val=0.6 rise=1
meas tran supply_ua avg i(Vsupply) from=250n to=3450n
let supply_ua = -supply_ua * 1e6
echo "clock to output (ns): sel $&sel_ns boost $&boost_fall_ns track $&track_rise_ns $&track_fall_ns"
echo "  top_sample $&top_sample_fall_ns cmp_clk $&cmp_clk_rise_ns $&cmp_clk_fall_ns ln $&ln_ns"
echo "average supply current over two conversions: $&supply_ua uA"

* Levels in each half cycle: sel track top_sample boost ln cmp_clk, then cmp, dac, dout, ch, valid
let on = 0.6
let dac = (v(dac0) gt on) + 2 * (v(dac1) gt on) + 4 * (v(dac2) gt on) + 8 * (v(dac3) gt on)
let dac = dac + 16 * (v(dac4) gt on) + 32 * (v(dac5) gt on) + 64 * (v(dac6) gt on) + 128 * (v(dac7) gt on)
let dac = dac + 256 * (v(dac8) gt on) + 512 * (v(dac9) gt on)
let dout = (v(dout0) gt on) + 2 * (v(dout1) gt on) + 4 * (v(dout2) gt on) + 8 * (v(dout3) gt on)
let dout = dout + 16 * (v(dout4) gt on) + 32 * (v(dout5) gt on) + 64 * (v(dout6) gt on) + 128 * (v(dout7) gt on)
let dout = dout + 256 * (v(dout8) gt on) + 512 * (v(dout9) gt on)
* Each figure is read at the first time point 40 ns into the half, never interpolated across an edge.
let edge = 0
while edge < 66
  let at = 250n + 50n * edge + 40n
  let index = floor(mean(time lt at) * length(time) + 0.5)
  let cycle = floor(edge / 2) % 16
  let s1 = v(sel)[index] gt on
  let s2 = v(track)[index] gt on
  let s3 = v(top_sample)[index] gt on
  let s4 = v(boost)[index] gt on
  let s5 = v(ln)[index] gt on
  let s6 = v(cmp_clk)[index] gt on
  let s7 = v(cmp)[index] gt on
  let s8 = dac[index]
  let s9 = dout[index]
  let s10 = v(ch)[index] gt on
  let s11 = v(valid)[index] gt on
  echo "cycle $&cycle half $&edge: $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 cmp $&s7 dac $&s8 dout $&s9 ch $&s10 valid $&s11"
  let edge = edge + 1
end
.endc

.end
