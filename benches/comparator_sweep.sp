comparator decision time against input, 10 uV to 100 mV of either sign, in fast and low-noise mode
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* One run in each mode, each from its own sampled charge. Decision 0 is -1 mV and settles the latch. Each later
* decision takes the opposite sign of the one before, so that the latched outputs always switch, and the inputs
* rise from 10 uV to 100 mV so that the smallest come first after sampling.
.param vcm=0.6
.param plate0=0.5
.param coupling=0.99
.param low_noise=0
.param m1=10u m2=20u m3=50u m4=100u m5=200u m6=500u m7=1m m8=2m m9=5m m10=10m m11=20m m12=50m m13=100m
.csparam vdd_cs={vdd}

* supplies
Vsupa supa 0 {vdd}
Rsupa supa vdda 2
Vsupl supl 0 {vdd}
Rsupl supl vddl 2

* clock, mode and track drivers
Vclkin clkin 0 pulse({vdd} 0 49.9n 100p 100p 49.9n 100n)
Xclk clk clkin vddl 0 sg13g2_inv_1
Vlnin lnin 0 {vdd*(1-low_noise)}
Xln ln lnin vddl 0 sg13g2_inv_1
Vtrk trkin 0 pwl(0 {vdd} 29.9n {vdd} 30n 0)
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

* plate steps in the reset, 10 ns before each clock edge
Vplate platesrc 0 pwl(0 {plate0} 39.9n {plate0} 40n {plate0-1m/coupling} 139.9n {plate0-1m/coupling}
+ 140n {plate0+m1/coupling} 239.9n {plate0+m1/coupling} 240n {plate0-m1/coupling} 339.9n {plate0-m1/coupling}
+ 340n {plate0+m2/coupling} 439.9n {plate0+m2/coupling} 440n {plate0-m2/coupling} 539.9n {plate0-m2/coupling}
+ 540n {plate0+m3/coupling} 639.9n {plate0+m3/coupling} 640n {plate0-m3/coupling} 739.9n {plate0-m3/coupling}
+ 740n {plate0+m4/coupling} 839.9n {plate0+m4/coupling} 840n {plate0-m4/coupling} 939.9n {plate0-m4/coupling}
+ 940n {plate0+m5/coupling} 1039.9n {plate0+m5/coupling} 1040n {plate0-m5/coupling} 1139.9n {plate0-m5/coupling}
+ 1140n {plate0+m6/coupling} 1239.9n {plate0+m6/coupling} 1240n {plate0-m6/coupling} 1339.9n {plate0-m6/coupling}
+ 1340n {plate0+m7/coupling} 1439.9n {plate0+m7/coupling} 1440n {plate0-m7/coupling} 1539.9n {plate0-m7/coupling}
+ 1540n {plate0+m8/coupling} 1639.9n {plate0+m8/coupling} 1640n {plate0-m8/coupling} 1739.9n {plate0-m8/coupling}
+ 1740n {plate0+m9/coupling} 1839.9n {plate0+m9/coupling} 1840n {plate0-m9/coupling} 1939.9n {plate0-m9/coupling}
+ 1940n {plate0+m10/coupling} 2039.9n {plate0+m10/coupling} 2040n {plate0-m10/coupling} 2139.9n {plate0-m10/coupling}
+ 2140n {plate0+m11/coupling} 2239.9n {plate0+m11/coupling} 2240n {plate0-m11/coupling} 2339.9n {plate0-m11/coupling}
+ 2340n {plate0+m12/coupling} 2439.9n {plate0+m12/coupling} 2440n {plate0-m12/coupling} 2539.9n {plate0-m12/coupling}
+ 2540n {plate0+m13/coupling} 2639.9n {plate0+m13/coupling} 2640n {plate0-m13/coupling})
Rplate platesrc plate 50

* comparator and the controller's flip-flops
XDUT inp inn clk ln outp outn vdda 0 comparator
XFFP qp qpb clkin outp vddl vddl 0 sg13g2_dfrbp_1
XFFN qn qnb clkin outn vddl vddl 0 sg13g2_dfrbp_1

* The regeneration takes tens of picoseconds, so the step is capped at 20 ps.
.options method=gear reltol=1e-4
.tran 5p 2750n 0 20p

.control
let vdd = vdd_cs
let half = vdd/2
compose magnitudes values 10u 20u 50u 100u 200u 500u 1m 2m 5m 10m 20m 50m 100m
let size = length(magnitudes)

let mode = 0
while mode lt 2
  if mode = 0
    set label = fast
  else
    set label = ln
    alterparam low_noise = 1
    reset
  end
  save v(clk) v(outp) v(outn) v(qp) v(inp) v(inn)
  run
  set run_plot = $curplot

  * decisions 1 to 26, with the input held just before each clock edge
  let failed = 0
  let n = 0
  while n lt 2*size
    let target = magnitudes[floor(n/2)]
    if n % 2 = 1
      let target = -target
    end
    let start = 150n + 100n*n
    let before = start - 1n
    let late = start + 45n
    let next = start + 95n
    * A failed measure keeps the value it had, so each starts from an impossible one.
    let vin = -1
    let vref = -1
    let edge = -1
    let tp = -1
    let tn = -1
    let outp_late = -1
    let flop = -1
    meas tran vin find v(inp) at=$&before
    meas tran vref find v(inn) at=$&before
    meas tran edge when v(clk)=$&half rise=1 td=$&before
    meas tran tp when v(outp)=$&half cross=1 td=$&edge
    meas tran tn when v(outn)=$&half cross=1 td=$&edge
    meas tran outp_late find v(outp) at=$&late
    meas tran flop find v(qp) at=$&next
    let input = vin - vref

    * intended input, both outputs switched within the phase, right, and taken by the flip-flop
    let good = 1
    if (vin lt -0.5) or (vref lt -0.5) or (outp_late lt -0.5) or (flop lt -0.5)
      echo "$label decision $&n: a measure failed"
      let good = 0
    end
    if abs(input - target) gt 0.1*abs(target)
      echo "$label decision $&n: the input is not the intended one"
      let good = 0
    end
    if edge lt before
      echo "$label decision $&n: no clock edge"
      let good = 0
    end
    if min(tp, tn) lt edge
      echo "$label decision $&n: the outputs did not switch"
      let good = 0
    end
    if max(tp, tn) gt late
      echo "$label decision $&n: the outputs switched after the phase"
      let good = 0
    end
    let wanted = target gt 0
    if (outp_late gt half) ne wanted
      echo "$label decision $&n: wrong"
      let good = 0
    end
    if (flop gt half) ne wanted
      echo "$label decision $&n: not taken by the flip-flop"
      let good = 0
    end

    let input_uv = 1e6*input
    let delay_ns = 1e9*(max(tp, tn) - edge)
    echo "{$label}_input_uv_$&n = $&input_uv"
    if good = 1
      echo "{$label}_delay_ns_$&n = $&delay_ns"
    else
      let failed = failed + 1
    end
    let n = n + 1
  end
  echo "{$label}_decisions = $&n"
  echo "{$label}_failed = $&failed"

  setplot const
  destroy $run_plot
  let mode = mode + 1
end
.endc
