saftemp sampling path: preset from the other channel's code, tracking, and the charge held to the last decision
* benches/sampling.py puts the corner's models, the cells, the front end's starting point and the channel codes
* ahead of this body.
* KLU: with Sparse 1.3 the operating point failed for some preset codes (804 at slow_cold, for one).
.options method=gear reltol=1e-4 klu

* channel codes of the unloaded sources at the corner (code_ptat, code_vbe), set ahead of this body
.csparam code_ptat_cs = {code_ptat}
.csparam code_vbe_cs = {code_vbe}
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* supply and reference through their source impedance
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Vreference vref_source 0 {vref}
Rreference vref_source vref 10

* front end, started at its own operating point
Xcore gp vq1 vr1 bias vdd 0 ptat_core
Xamp vq1 vr1 bias gp vdd 0 ptat_amp
Xstart gp vr1 bias vdd 0 startup
Xout vdd 0 gp vptat vbe ptat_out

* sampling path, with the comparator held in reset as TOP's load
Xmux vptat vbe sel vin vdd 0 input_mux
Xdac vin vref top vcm track top_sample dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 vdd 0 cdac
Xvcm vref vcm top top_sample boost vdd 0 vcm_ref
Xcmp top vcm cmp_clk ln cmp cmp_bar vdd 0 comparator
Xclock_low cmp_clk vdd 0 sg13g2_tielo
Xmode_low ln vdd 0 sg13g2_tielo

* TOP and VCM start at mid-reference; without this the fast_cold operating point failed in the core's Q1
.nodeset v(top)={vref/2} v(vcm)={vref/2}

* controller outputs
* Three conversions, each stretched from the controller's 16 cycles at 10 MHz to 1.8 us: VBE (from a settled start),
* VPTAT preset from the VBE code, and VBE preset from the VPTAT code. Each starts at the rising edge of its cycle 0
* (0, 1.8 and 3.6 us), with the controller's preset, boost, track and sampling times. After the sampling instant the
* plates go to mid-scale as in the controller, then to the channel's own code, which they hold until the last
* decision's time (sampling instant + 1148 ns). Only then do they step 16 codes lower for the array's attenuation,
* and come back to the channel's code until the next conversion.
.param period=1.8u
.csparam period_cs = {period}

.subckt control_line OUT VDD VSS v0=0 t1=1 v1=0 t2=2 v2=0 t3=3 v3=0 t4=4 v4=0 t5=5 v5=0 t6=6 v6=0
+ t7=7 v7=0 t8=8 v8=0 t9=9 v9=0 t10=10 v10=0 t11=11 v11=0 t12=12 v12=0 t13=13 v13=0
Vline line_source 0 pwl(0 {v0} {t1} {v0} {t1+100p} {v1} {t2} {v1} {t2+100p} {v2} {t3} {v2} {t3+100p} {v3}
+ {t4} {v3} {t4+100p} {v4} {t5} {v4} {t5+100p} {v5} {t6} {v5} {t6+100p} {v6} {t7} {v6} {t7+100p} {v7}
+ {t8} {v7} {t8+100p} {v8} {t9} {v8} {t9+100p} {v9} {t10} {v9} {t10+100p} {v10} {t11} {v10} {t11+100p} {v11}
+ {t12} {v11} {t12+100p} {v12} {t13} {v12} {t13+100p} {v13})
Rline line_source line 50
Xdriver OUT line VDD VSS sg13g2_buf_2
.ends control_line

.subckt code_line OUT VDD VSS weight=1
Xline OUT VDD VSS control_line
+ v0={vdd*bit(code_vbe, weight)}
+ t1=500n v1={vdd*bit(512, weight)} t2=600n v2={vdd*bit(code_vbe, weight)}
+ t3={period} v3={vdd*bit(code_ptat, weight)} t4={period+500n} v4={vdd*bit(512, weight)}
+ t5={period+600n} v5={vdd*bit(code_ptat, weight)} t6={period+1600n} v6={vdd*bit(code_ptat - 16, weight)}
+ t7={period+1700n} v7={vdd*bit(code_ptat, weight)} t8={2*period} v8={vdd*bit(code_vbe, weight)}
+ t9={2*period+500n} v9={vdd*bit(512, weight)} t10={2*period+600n} v10={vdd*bit(code_vbe, weight)}
+ t11={2*period+1600n} v11={vdd*bit(code_vbe - 16, weight)} t12={2*period+1700n} v12={vdd*bit(code_vbe, weight)}
.ends code_line

Xsel sel vdd 0 control_line v0=0 t1={period} v1={vdd} t2={2*period} v2=0
Xtop_sample top_sample vdd 0 control_line v0={vdd} t1=450n v1=0 t2={period} v2={vdd} t3={period+450n} v3=0
+ t4={2*period} v4={vdd} t5={2*period+450n} v5=0
Xboost boost vdd 0 control_line v0=0 t1={period} v1={vdd} t2={period+50n} v2=0 t3={2*period} v3={vdd}
+ t4={2*period+50n} v4=0
Xtrack track vdd 0 control_line v0={vdd} t1=500n v1=0 t2={period+50n} v2={vdd} t3={period+500n} v3=0
+ t4={2*period+50n} v4={vdd} t5={2*period+500n} v5=0
Xcode0 dac0 vdd 0 code_line weight=1
Xcode1 dac1 vdd 0 code_line weight=2
Xcode2 dac2 vdd 0 code_line weight=4
Xcode3 dac3 vdd 0 code_line weight=8
Xcode4 dac4 vdd 0 code_line weight=16
Xcode5 dac5 vdd 0 code_line weight=32
Xcode6 dac6 vdd 0 code_line weight=64
Xcode7 dac7 vdd 0 code_line weight=128
Xcode8 dac8 vdd 0 code_line weight=256
Xcode9 dac9 vdd 0 code_line weight=512

.control
save v(vptat) v(vbe) v(vin) v(top) v(vcm) v(vref) v(sel) v(top_sample) v(boost) v(track) i(vsupply) i(vreference)

let finish = 2*period_cs + 1.8u
tran 1n $&finish
let offset = v(top) - v(vcm)

* Every measure starts from this value, which no node reaches, because a failed meas keeps the old one.
let missing = 1e30

* VPTAT after VBE (second conversion), then VBE after VPTAT (third)
let starts = vector(2)
let starts[0] = period_cs
let starts[1] = 2*period_cs
let codes = vector(2)
let codes[0] = code_ptat_cs
let codes[1] = code_vbe_cs
let errors = vector(2)
let plate_errors = vector(2)
let drifts = vector(2)
let boost_ends = vector(2)
let sample_ends = vector(2)
let decision_ends = vector(2)
let vcm_moves = vector(2)
let held_good = vector(2)
let plate_good = vector(2)
let drift_good = vector(2)
let top_good = vector(2)
let vcm_good = vector(2)
let j = 0
while j lt 2
  let start = starts[j]
  let idle = start - 1n
  let boost_end = start + 50n
  let sampling = start + 450n
  let at_code = start + 690n
  let decision = sampling + 1148n
  let before_decision = decision - 50n
  let stepped = start + 1690n
  let unloaded = missing
  let input = missing
  let reference = missing
  let top_boost = missing
  let top_sampling = missing
  let top_code = missing
  let top_before = missing
  let top_decision = missing
  let top_step = missing
  let vcm_boost = missing
  let vcm_sampling = missing
  if j = 0
    meas tran unloaded find v(vptat) at=$&idle
  else
    meas tran unloaded find v(vbe) at=$&idle
  end
  meas tran input find v(vin) at=$&sampling
  meas tran reference find v(vref) at=$&decision
  meas tran top_boost find offset at=$&boost_end
  meas tran top_sampling find offset at=$&sampling
  meas tran top_code find offset at=$&at_code
  meas tran top_before find offset at=$&before_decision
  meas tran top_decision find offset at=$&decision
  meas tran top_step find offset at=$&stepped
  meas tran vcm_boost find v(vcm) at=$&boost_end
  meas tran vcm_sampling find v(vcm) at=$&sampling

  * A running front end, reference and VCM; TOP within 1 V of VCM
  let source_good = unloaded gt 0.2 and unloaded lt 1 and input gt 0.2 and input lt 1
  let reference_good = reference gt 0.5 and reference lt 2
  let tops_good = abs(top_code) lt 1 and abs(top_decision) lt 1 and abs(top_before) lt 1 and abs(top_step) lt 1
  let boost_good = abs(top_boost) lt 1 and vcm_boost gt 0.2 and vcm_boost lt 1
  let sampling_good = abs(top_sampling) lt 1 and vcm_sampling gt 0.2 and vcm_sampling lt 1

  if source_good and reference_good
    let plate_errors[j] = (input - unloaded)*1024/reference
    let plate_good[j] = 1
  end
  if tops_good
    let drifts[j] = 1000*(top_decision - top_code)
    let drift_good[j] = 1
  end

  * Held charge as an input, with the array's attenuation from the 16-code step. TOP keeps drifting through the
  * 90 ns that the step takes to settle (about 2 mV at fast_hot), so the stepped reading is taken against the
  * held level carried forward at the drift rate of the 50 ns before the last decision.
  if source_good and reference_good and tops_good
    let rate = (top_decision - top_before)/(decision - before_decision)
    let carried = top_decision + rate*(stepped - decision)
    let attenuation = (16*reference/1024)/(carried - top_step)
    let held = codes[j]*reference/1024 - attenuation*top_decision
    if attenuation gt 0.9 and attenuation lt 1.2
      let errors[j] = (held - unloaded)*1024/reference
      let held_good[j] = 1
    end
  end
  if boost_good and sampling_good and tops_good
    let boost_ends[j] = 1000*top_boost
    let sample_ends[j] = 1000*top_sampling
    let decision_ends[j] = 1000*top_decision
    let top_good[j] = 1
  end
  if boost_good and sampling_good
    let vcm_moves[j] = 1000*(vcm_sampling - vcm_boost)
    let vcm_good[j] = 1
  end
  let j = j + 1
end

* Each figure is printed only where every measure behind it held
if held_good[0] and held_good[1]
  let sampled_error_lsb = vecmax(abs(errors))
  echo "sampled_error_lsb = $&sampled_error_lsb"
end
if held_good[0]
  let ptat_error_lsb = errors[0]
  echo "ptat_error_lsb = $&ptat_error_lsb"
end
if held_good[1]
  let vbe_error_lsb = errors[1]
  echo "vbe_error_lsb = $&vbe_error_lsb"
end
if drift_good[0] and drift_good[1]
  let hold_drift_mv = vecmax(abs(drifts))
  echo "hold_drift_mv = $&hold_drift_mv"
end
if drift_good[0]
  let ptat_hold_drift_mv = drifts[0]
  echo "ptat_hold_drift_mv = $&ptat_hold_drift_mv"
end
if drift_good[1]
  let vbe_hold_drift_mv = drifts[1]
  echo "vbe_hold_drift_mv = $&vbe_hold_drift_mv"
end
if plate_good[0] and plate_good[1]
  let plate_error_lsb = vecmax(abs(plate_errors))
  echo "plate_error_lsb = $&plate_error_lsb"
end
if plate_good[0]
  let ptat_plate_error_lsb = plate_errors[0]
  echo "ptat_plate_error_lsb = $&ptat_plate_error_lsb"
end
if plate_good[1]
  let vbe_plate_error_lsb = plate_errors[1]
  echo "vbe_plate_error_lsb = $&vbe_plate_error_lsb"
end
if top_good[0]
  let ptat_top_boost_mv = boost_ends[0]
  let ptat_top_sampling_mv = sample_ends[0]
  let ptat_top_decision_mv = decision_ends[0]
  echo "ptat_top_boost_mv = $&ptat_top_boost_mv"
  echo "ptat_top_sampling_mv = $&ptat_top_sampling_mv"
  echo "ptat_top_decision_mv = $&ptat_top_decision_mv"
end
if top_good[1]
  let vbe_top_boost_mv = boost_ends[1]
  let vbe_top_sampling_mv = sample_ends[1]
  let vbe_top_decision_mv = decision_ends[1]
  echo "vbe_top_boost_mv = $&vbe_top_boost_mv"
  echo "vbe_top_sampling_mv = $&vbe_top_sampling_mv"
  echo "vbe_top_decision_mv = $&vbe_top_decision_mv"
end
if vcm_good[0]
  let ptat_vcm_move_mv = vcm_moves[0]
  echo "ptat_vcm_move_mv = $&ptat_vcm_move_mv"
end
if vcm_good[1]
  let vbe_vcm_move_mv = vcm_moves[1]
  echo "vbe_vcm_move_mv = $&vbe_vcm_move_mv"
end
.endc
.end
