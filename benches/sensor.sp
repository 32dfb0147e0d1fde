saftemp whole sensor: two pairs from reset on transistors
.include ../circuits/saftemp.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* KLU, because Sparse 1.3 found no operating point for the whole sensor without the starting point below. The
* tolerances are those of the run at tt that went through; tighter or looser ones did not stop the failures that
* the time step below avoids.
.options method=gear reltol=1e-3 abstol=1e-8 klu

* supply and reference through their source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Vreference vref_source 0 {vref}
Rreference vref_source vref 10

* 10 MHz clock with 100 ps edges; reset ends between edges
Vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Rclock clock_source clk 50
Vreset reset_source 0 pwl(0 0 100n 0 100.1n {vdd})
Rreset reset_source rst_n 50

* starting point
* TOP and VCM have no DC path while the controller is in reset, so they start at mid-rail. The front end starts at
* its typical operating point, because the operating point of the whole sensor otherwise converges to the core's
* zero-current state or not at all. Its start-up from zero is the startup bench's job.
.ic v(xdut.top)=0.6 v(xdut.vcm)=0.6
.ic v(xdut.gp)=0.63 v(xdut.vq1)=0.686 v(xdut.vr1)=0.686 v(xdut.bias)=0.357 v(xdut.xcore.vq2)=0.63
.ic v(xdut.vptat)=0.516 v(xdut.vbe)=0.704

Xdut vdd 0 vref clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 ch valid saftemp

* host inputs
Xload0 host0 dout0 vdd 0 sg13g2_inv_1
Xload1 host1 dout1 vdd 0 sg13g2_inv_1
Xload2 host2 dout2 vdd 0 sg13g2_inv_1
Xload3 host3 dout3 vdd 0 sg13g2_inv_1
Xload4 host4 dout4 vdd 0 sg13g2_inv_1
Xload5 host5 dout5 vdd 0 sg13g2_inv_1
Xload6 host6 dout6 vdd 0 sg13g2_inv_1
Xload7 host7 dout7 vdd 0 sg13g2_inv_1
Xload8 host8 dout8 vdd 0 sg13g2_inv_1
Xload9 host9 dout9 vdd 0 sg13g2_inv_1
Xload_ch host_ch ch vdd 0 sg13g2_inv_1
Xload_valid host_valid valid vdd 0 sg13g2_inv_1

.control
save v(vdd_source) v(vref_source) i(vsupply) i(vreference) v(ch) v(valid)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(xdut.vptat) v(xdut.vbe) v(xdut.vin) v(xdut.vcm) v(xdut.top_sample) v(xdut.sel)
* The step is held to 0.2 ns. With 0.3 ns or more, ngspice stops with a timestep too small at a low-noise decision
* or a clock edge.
tran 0.2n 6.65u 0 0.2n
if length(time) < 100
  echo "sensor: transient did not run"
  quit 1
end
let vptat = v(xdut.vptat)
let vbe = v(xdut.vbe)
let vin = v(xdut.vin)
let vcm = v(xdut.vcm)
let top_sample = v(xdut.top_sample)
let sel = v(xdut.sel)
let i_supply = i(vsupply)
let i_reference = i(vreference)
set wr_singlescale
set wr_vecnames
set wr_precision = 9
wrdata sensor.txt vdd_source vref_source i_supply i_reference vptat vbe vin vcm top_sample sel ch valid
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
.endc
.end
