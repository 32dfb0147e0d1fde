comparator low-noise decisions at +-10 uV, with the noise estimate
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* decisions: 0 fast, then LN goes high in the reset, 1 and 2 low-noise
.param vcm=0.6
.param plate0=0.5
.param coupling=0.99
.param vin0=-1m vin1=10u vin2=-10u
.csparam vdd_cs={vdd}
.csparam vin1_cs={vin1}
.csparam vin2_cs={vin2}

* supplies
Vsupa supa 0 {vdd}
Rsupa supa vdda 2
Vsupl supl 0 {vdd}
Rsupl supl vddl 2

* clock, mode and track drivers
Vclkin clkin 0 pwl(0 {vdd} 49.9n {vdd} 50n 0 99.9n 0 100n {vdd} 149.9n {vdd} 150n 0 199.9n 0 200n {vdd}
+ 249.9n {vdd} 250n 0 299.9n 0 300n {vdd})
Xclk clk clkin vddl 0 sg13g2_inv_1
Vlnin lnin 0 pwl(0 {vdd} 104.9n {vdd} 105n 0)
Xln ln lnin vddl 0 sg13g2_inv_1
Vtrk trkin 0 pwl(0 {vdd} 39.9n {vdd} 40n 0)
Xtrkb trkb trkin vddl 0 sg13g2_inv_1
Xtrk trk trkb vddl 0 sg13g2_inv_1

* sampled inputs: DAC top plate on INP, VCM reservoir on INN
* Both capacitors return through 50 Ohm, so that the comparator's kickback stays common mode here.
Vcm vcmsrc 0 {vcm}
Rcm vcmsrc vcm 2k
XSWPN vcm trk inp 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSWPP vcm trkb inp vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSWNN vcm trk inn 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSWNP vcm trkb inn vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCDAC inp plate cap_cmim w=38.3u l=38.3u
XCRES inn ret cap_cmim w=38.3u l=38.3u
Rret ret 0 50
Vplate platesrc 0 pwl(0 {plate0} 44.9n {plate0} 45n {plate0+vin0/coupling}
+ 104.9n {plate0+vin0/coupling} 105n {plate0+vin1/coupling}
+ 204.9n {plate0+vin1/coupling} 205n {plate0+vin2/coupling})
Rplate platesrc plate 50

* comparator and the controller's flip-flops
XDUT inp inn clk ln outp outn vdda 0 comparator
XFFP qp qpb clkin outp vddl vddl 0 sg13g2_dfrbp_1
XFFN qn qnb clkin outn vddl vddl 0 sg13g2_dfrbp_1

* input-pair replica for .noise, sized as the comparator's pair
Vrga rga 0 dc {vcm} ac 1
Vrgb rgb 0 dc {vcm}
Vrs rs 0 dc 0
Vrd rd 0 dc {vdd}
Vria rd rda 0
Vrib rd rdb 0
XRA1 rda rga rs 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRA2 rda rga rs 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRB1 rdb rgb rs 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRB2 rdb rgb rs 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Hria ria 0 Vria 1
Hrib rib 0 Vrib 1
Erdiff rdiff 0 ria rib 1

* copies of the input pair and of the latch NMOS, for Qint and the latch threshold
* An extracted netlist renumbers the comparator's devices, so these copies stand in for them. Followers give
* them the voltages of the comparator's labelled nets, so they draw nothing from the comparator or its inputs.
Ecopyp copy_p 0 xdut.p 0 1
Ecopyq copy_q 0 xdut.q 0 1
Ecopyt copy_tail 0 xdut.tail 0 1
Ecopyxp copy_xp 0 xdut.xp 0 1
Ecopyxq copy_xq 0 xdut.xq 0 1
Ecopyinp copy_inp 0 inp 0 1
Ecopyinn copy_inn 0 inn 0 1
XCOPYP1 copy_p copy_inp copy_tail 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCOPYP2 copy_p copy_inp copy_tail 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCOPYN1 copy_q copy_inn copy_tail 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCOPYN2 copy_q copy_inn copy_tail 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCOPYLP copy_xp copy_xq copy_p 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCOPYLQ copy_xq copy_xp copy_q 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* The regeneration takes tens of picoseconds, so the step is capped at 20 ps.
.options method=gear reltol=1e-4
.tran 5p 350n 0 20p

.control
save v(clk) v(outp) v(outn) v(qp) v(inp) v(inn) v(xdut.p) v(xdut.q) v(xdut.bp) v(xdut.tail) i(vsupa)
save @n.xcopyp1.nsg13_lv_nmos[ids] @n.xcopyp2.nsg13_lv_nmos[ids]
save @n.xcopyn1.nsg13_lv_nmos[ids] @n.xcopyn2.nsg13_lv_nmos[ids]
save @n.xcopylp.nsg13_lv_nmos[vth] @n.xcopylq.nsg13_lv_nmos[vth]
let targets = vector(2)
let targets[0] = vin1_cs
let targets[1] = vin2_cs
run

* The mode change couples LN and LNB into INP and INN by a few aF, not quite equally, and moves the held inputs
* by about 1 uV on the extracted comparator. A second run corrects each plate step by what the first one held, so
* that each decision sees its intended input.
let held = v(inp) - v(inn)
meas tran held1 find held at=149n
meas tran held2 find held at=249n
let corrected = targets[0] + (targets[0] - held1)
alterparam vin1 = $&corrected
let corrected = targets[1] + (targets[1] - held2)
alterparam vin2 = $&corrected
reset
save v(clk) v(outp) v(outn) v(qp) v(inp) v(inn) v(xdut.p) v(xdut.q) v(xdut.bp) v(xdut.tail) i(vsupa)
save @n.xcopyp1.nsg13_lv_nmos[ids] @n.xcopyp2.nsg13_lv_nmos[ids]
save @n.xcopyn1.nsg13_lv_nmos[ids] @n.xcopyn2.nsg13_lv_nmos[ids]
save @n.xcopylp.nsg13_lv_nmos[vth] @n.xcopylq.nsg13_lv_nmos[vth]
run
set decisions = $curplot

let vdd = vdd_cs
let half = vdd/2
let ipair = @n.xcopyp1.nsg13_lv_nmos[ids] + @n.xcopyp2.nsg13_lv_nmos[ids] + @n.xcopyn1.nsg13_lv_nmos[ids] + @n.xcopyn2.nsg13_lv_nmos[ids]
* Integration ends where P or Q has fallen by the threshold of the latch device above it.
let latchp = vdd - v(xdut.p) - @n.xcopylp.nsg13_lv_nmos[vth]
let latchq = vdd - v(xdut.q) - @n.xcopylq.nsg13_lv_nmos[vth]
let good = 1

* mode capacitor at the end of the reset that took LN high
meas tran top find v(xdut.p) at=149.7n
meas tran bottom find v(xdut.bp) at=149.7n
let plate_top_v = top
let plate_bottom_v = bottom
let plate_top_sag_mv = 1000*(vdd - top)

* measured decisions
compose measured values 1 2
let inputs = vector(2)
let delays = vector(2)
let charges = vector(2)
let windows = vector(2)
let tails = vector(2)
let drains = vector(2)
let gates = vector(2)
let j = 0
while j lt 2
  let k = measured[j]
  let target = targets[j]
  let start = 50n + 100n*k
  let before = start - 1n
  let late = start + 45n
  let next = start + 95n
  meas tran vin find v(inp) at=$&before
  meas tran vref find v(inn) at=$&before
  let inputs[j] = vin - vref
  let edge = -1
  let tp = -1
  let tn = -1
  let tlp = late
  let tlq = late
  meas tran edge when v(clk)=$&half rise=1 td=$&before
  meas tran tp when v(outp)=$&half cross=1 td=$&edge
  meas tran tn when v(outn)=$&half cross=1 td=$&edge
  meas tran tlp when latchp=0 rise=1 td=$&edge
  meas tran tlq when latchq=0 rise=1 td=$&edge
  meas tran outp_late find v(outp) at=$&late
  meas tran outp_next find v(outp) at=$&next
  meas tran flop find v(qp) at=$&next

  * decided, held through the reset, and taken by the flip-flop
  let wanted = target gt 0
  if abs(inputs[j] - target) gt 0.1*abs(target)
    echo "decision $&k: the input is not the intended one"
    let good = 0
  end
  if (outp_late gt half) ne wanted
    echo "decision $&k: wrong"
    let good = 0
  end
  if (outp_next gt half) ne wanted
    echo "decision $&k: not held through the reset"
    let good = 0
  end
  if (flop gt half) ne wanted
    echo "decision $&k: not taken by the flip-flop"
    let good = 0
  end
  if min(tp, tn) lt edge
    echo "decision $&k: the outputs did not switch"
    let good = 0
  end
  let latch = min(tlp, tlq)
  if latch ge late
    echo "decision $&k: P and Q never reached the latch threshold"
    let good = 0
  end

  meas tran qint integ ipair from=$&edge to=$&latch
  meas tran vtail avg v(xdut.tail) from=$&edge to=$&latch
  meas tran vdrain avg v(xdut.p) from=$&edge to=$&latch
  meas tran vgate avg v(inp) from=$&edge to=$&latch
  let delays[j] = max(tp, tn) - edge
  let charges[j] = qint
  let windows[j] = latch - edge
  let tails[j] = vtail
  let drains[j] = vdrain
  let gates[j] = vgate
  let j = j + 1
end

* energy of decision 1 with the reset that follows it
meas tran supply_charge integ i(vsupa) from=149n to=249n
let energy_pj = -1e12*vdd*supply_charge

* the decision with the smaller charge is the noisier one
let worst = 0
if charges[1] lt charges[0]
  let worst = 1
end
let qint_fc = 1e15*charges[worst]
let tint = windows[worst]
let bias = tails[worst]
set vtail = "$&bias"
let bias = drains[worst]
set vdrain = "$&bias"
let bias = gates[worst]
set vgate = "$&bias"
let ut = 1.380649e-23*($temp + 273.15)/1.602177e-19
set ut = "$&ut"
let fmax = 1/(2*tint)
set fmax = "$&fmax"

* slope factor of the replica in weak inversion, at the integration bias
alter vrs dc = $vtail
alter vrd dc = $vdrain
alter vrgb dc = $vgate
option sparse
alter vrga dc = $vgate
op
let weak = $vtail + @n.xra1.nsg13_lv_nmos[vth] - 0.15
set weak = "$&weak"
alter vrga dc = $weak
op
let slope = @n.xra1.nsg13_lv_nmos[ids]/(@n.xra1.nsg13_lv_nmos[gm]*$ut)
set slope = "$&slope"

* input noise of the replica pair at the integration bias, 1 kHz to 1/(2 Tint)
alter vrga dc = $vgate
save all
noise v(rdiff) vrga dec 20 1k $fmax
let density = inoise_total
set density = "$&density"
setplot $decisions

* Both are estimates. Devices are silent in a transient and ngspice has no periodic noise analysis, so the charge
* formula sigma = 2 n UT sqrt(q/Qint) and the replica's .noise over the integration window stand in.
let slope_n = $slope
let noise_charge_uvrms = 1e6*2*slope_n*ut*sqrt(1.602177e-19/charges[worst])
let noise_density_uvrms = 1e6*$density
let noise_uvrms = max(noise_charge_uvrms, noise_density_uvrms)
let delay_ns = 1e9*vecmax(delays)
let tint_ns = 1e9*tint
let input_pos_uv = 1e6*inputs[0]
let input_neg_uv = 1e6*inputs[1]

echo "plate_top_v = $&plate_top_v"
echo "plate_top_sag_mv = $&plate_top_sag_mv"
echo "plate_bottom_v = $&plate_bottom_v"
echo "input_pos_uv = $&input_pos_uv"
echo "input_neg_uv = $&input_neg_uv"
echo "energy_pj = $&energy_pj"
echo "slope_n = $&slope_n"
if good = 1
  echo "delay_ns = $&delay_ns"
  echo "tint_ns = $&tint_ns"
  echo "qint_fc = $&qint_fc"
  echo "noise_charge_uvrms = $&noise_charge_uvrms"
  echo "noise_density_uvrms = $&noise_density_uvrms"
  echo "noise_uvrms = $&noise_uvrms"
end
.endc
