comparator input thresholds in fast and low-noise mode, by bisection on one mismatch sample
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* decisions: 0 low-noise from rest, LN falls in the reset, 1 fast
* Decision 1 is the first fast one after a low-noise one, the hardest case for the fast threshold.
.param vcm=0.6
.param plate0=0.5
.param coupling=0.99
.param vin0=0 vin1=0
.csparam vdd_cs={vdd}

* Eleven halvings of the 64 mV bracket leave 31 uV.
.param bisection_steps=11
.csparam steps_cs={bisection_steps}

* supplies
Vsupa supa 0 {vdd}
Rsupa supa vdda 2
Vsupl supl 0 {vdd}
Rsupl supl vddl 2

* clock, mode and track drivers
* The run starts from its operating point, which is the settled reset, so the first edge comes 20 ns in.
Vclkin clkin 0 pwl(0 {vdd} 19.9n {vdd} 20n 0 69.9n 0 70n {vdd} 119.9n {vdd} 120n 0)
Xclk clk clkin vddl 0 sg13g2_inv_1
Vlnin lnin 0 pwl(0 0 74.9n 0 75n {vdd})
Xln ln lnin vddl 0 sg13g2_inv_1
Vtrk trkin 0 pwl(0 {vdd} 9.9n {vdd} 10n 0)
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
Vplate platesrc 0 pwl(0 {plate0} 14.9n {plate0} 15n {plate0+vin0/coupling}
+ 74.9n {plate0+vin0/coupling} 75n {plate0+vin1/coupling})
Rplate platesrc plate 50

* comparator
* Each output drives an inverter. The flip-flops of the other benches left the thresholds as they were and
* doubled the run time.
XDUT inp inn clk ln outp outn vdda 0 comparator
Xloadp loadp outp vddl 0 sg13g2_inv_1
Xloadn loadn outn vddl 0 sg13g2_inv_1

* The regeneration takes tens of picoseconds, so the step is capped at 20 ps.
.options method=gear reltol=1e-4
.tran 5p 132n 0 20p

.control
let vdd = vdd_cs
let half = vdd/2
let edges = vector(2)
let edges[0] = 20n
let edges[1] = 120n
* The low-noise decision is read 45 ns after its edge, the fast one after 10 ns.
let reads = vector(2)
let reads[0] = 65n
let reads[1] = 130n

* brackets, as trials and as sampled
let low = -32m*unitvec(2)
let high = 32m*unitvec(2)
let low_input = 0*unitvec(2)
let high_input = 0*unitvec(2)
let low_seen = 0*unitvec(2)
let high_seen = 0*unitvec(2)
let good = 1

* bisection of both modes at once, on the same mismatch sample after each reset
let step = 0
while step lt steps_cs
  let trial = (low + high)/2
  let value = trial[0]
  alterparam vin0 = $&value
  let value = trial[1]
  alterparam vin1 = $&value
  reset
  save v(inp) v(inn) v(outp) v(outn)
  run
  set run_plot = $curplot

  let j = 0
  while j lt 2
    let before = edges[j] - 1n
    let late = reads[j]
    * A failed measure keeps the value it had, so each starts from an impossible one.
    let vin = -1
    let vref = -1
    let outp_late = -1
    let outn_late = -1
    meas tran vin find v(inp) at=$&before
    meas tran vref find v(inn) at=$&before
    meas tran outp_late find v(outp) at=$&late
    meas tran outn_late find v(outn) at=$&late
    if (vin lt -0.5) or (vref lt -0.5) or (outp_late lt -0.5) or (outn_late lt -0.5)
      echo "step $&step, decision $&j: a measure failed"
      let good = 0
    end

    * sampled as intended, and decided to the rails
    let input = vin - vref
    if abs(input - trial[j]) gt 0.05*abs(trial[j]) + 0.1m
      echo "step $&step, decision $&j: the input is not the intended one"
      let good = 0
    end
    if abs(outp_late - outn_late) lt 0.8*vdd
      echo "step $&step, decision $&j: not decided"
      let good = 0
    end

    if outp_late gt half
      let high[j] = trial[j]
      let high_input[j] = input
      let high_seen[j] = 1
    else
      let low[j] = trial[j]
      let low_input[j] = input
      let low_seen[j] = 1
    end
    let j = j + 1
  end

  * The bracket vectors live in the constants plot, so each run's plot can go.
  setplot const
  destroy $run_plot
  let step = step + 1
end

* A bracket with an end that never moved holds no threshold.
if (vecmin(low_seen) eq 0) or (vecmin(high_seen) eq 0)
  echo "a threshold lies outside the bisection range"
  let good = 0
end

* Rounded to 0.1 uV, far below the bracket, so that equal thresholds give a difference of zero and not a residue.
let thresholds = floor(1e7*(low_input + high_input)/2 + 0.5)/1e4
let ln_threshold_mv = thresholds[0]
let fast_threshold_mv = thresholds[1]
let mode_difference_mv = abs(fast_threshold_mv - ln_threshold_mv)
let resolution_uv = 1e6*vecmax(high - low)
echo "resolution_uv = $&resolution_uv"
if good = 1
  echo "fast_threshold_mv = $&fast_threshold_mv"
  echo "ln_threshold_mv = $&ln_threshold_mv"
  echo "mode_difference_mv = $&mode_difference_mv"
end
.endc
