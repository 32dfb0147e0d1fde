saftemp front end: VPTAT and VBE from -40 to 125 degC at 1.08, 1.2 and 1.32 V

* Each sweep starts at 27 degC from the running core's operating point and walks out in 1 degC steps, so every point
* starts from its neighbour and none can fall to the zero-current state.
.param vsupply = {vdd}
Vsupply vdd 0 {vsupply}
Xcore gp vq1 vr1 bias vdd 0 ptat_core
Xamp vq1 vr1 bias gp vdd 0 ptat_amp
Xstart gp vr1 bias vdd 0 startup
Xout vdd 0 gp vptat vbe ptat_out

.nodeset v(gp)=0.63 v(vq1)=0.686 v(vr1)=0.686 v(bias)=0.357 v(xcore.vq2)=0.63 v(vptat)=0.516 v(vbe)=0.704
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set wr_precision = 9
compose supplies values 1.08 1.2 1.32
let k = 0
while k < 3
  let supply = supplies[k]
  alterparam vsupply = $&supply
  reset
  dc temp 27 -40 -1
  let vr1_drop = v(vr1) - v(xcore.vq2)
  wrdata frontend_cold_$&k v(vptat) v(vbe) vr1_drop
  dc temp 27 125 1
  let vr1_drop = v(vr1) - v(xcore.vq2)
  wrdata frontend_hot_$&k v(vptat) v(vbe) vr1_drop
  let k = k + 1
end

* the nominal supply at both ends and in the middle, for a reader of this deck alone
setplot dc3
let vptat_cold_mv = 1000*v(vptat)[67]
let vbe_cold_mv = 1000*v(vbe)[67]
echo "vptat_cold_mv = $&vptat_cold_mv"
echo "vbe_cold_mv = $&vbe_cold_mv"
setplot dc4
let vptat_27_mv = 1000*v(vptat)[0]
let vbe_27_mv = 1000*v(vbe)[0]
let vptat_hot_mv = 1000*v(vptat)[98]
let vbe_hot_mv = 1000*v(vbe)[98]
echo "vptat_27_mv = $&vptat_27_mv"
echo "vbe_27_mv = $&vbe_27_mv"
echo "vptat_hot_mv = $&vptat_hot_mv"
echo "vbe_hot_mv = $&vbe_hot_mv"
.endc
.end
