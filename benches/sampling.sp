saftemp sampling path: preset from the other channel's code, tracking and the sampled charge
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
Xvcm vref vcm top_sample boost vdd 0 vcm_ref
Xcmp top vcm cmp_clk ln cmp cmp_bar vdd 0 comparator
Xclock_low cmp_clk vdd 0 sg13g2_tielo
Xmode_low ln vdd 0 sg13g2_tielo

* TOP and VCM start at mid-reference; without this the fast_cold operating point failed in the core's Q1
.nodeset v(top)={vref/2} v(vcm)={vref/2}

* controller outputs
* Three conversions of 16 cycles at 10 MHz: VBE (from a settled start), VPTAT preset from the VBE code, and VBE
* preset from the VPTAT code. Each starts at the rising edge of its cycle 0 (0, 1.6 and 3.2 us). After the sampling
* instant the plates go to mid-scale as in the controller, then to the channel's own code and 16 codes below it,
* which give the held charge and the array's attenuation, and back to the channel's code for the rest.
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
+ t3=700n v3={vdd*bit(code_vbe - 16, weight)} t4=800n v4={vdd*bit(code_vbe, weight)}
+ t5=1600n v5={vdd*bit(code_ptat, weight)} t6=2100n v6={vdd*bit(512, weight)}
+ t7=2200n v7={vdd*bit(code_ptat, weight)} t8=2300n v8={vdd*bit(code_ptat - 16, weight)}
+ t9=2400n v9={vdd*bit(code_ptat, weight)} t10=3200n v10={vdd*bit(code_vbe, weight)}
+ t11=3700n v11={vdd*bit(512, weight)} t12=3800n v12={vdd*bit(code_vbe, weight)}
+ t13=3900n v13={vdd*bit(code_vbe - 16, weight)}
.ends code_line

Xsel sel vdd 0 control_line v0=0 t1=1600n v1={vdd} t2=3200n v2=0
Xtop_sample top_sample vdd 0 control_line v0={vdd} t1=450n v1=0 t2=1600n v2={vdd} t3=2050n v3=0 t4=3200n v4={vdd}
+ t5=3650n v5=0
Xboost boost vdd 0 control_line v0=0 t1=1600n v1={vdd} t2=1650n v2=0 t3=3200n v3={vdd} t4=3250n v4=0
Xtrack track vdd 0 control_line v0={vdd} t1=500n v1=0 t2=1650n v2={vdd} t3=2100n v3=0 t4=3250n v4={vdd}
+ t5=3700n v5=0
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

tran 1n 4u
let offset = v(top) - v(vcm)

* VPTAT after VBE (start 1.6 us), then VBE after VPTAT (3.2 us)
let starts = vector(2)
let starts[0] = 1.6u
let starts[1] = 3.2u
let codes = vector(2)
let codes[0] = code_ptat_cs
let codes[1] = code_vbe_cs
let errors = vector(2)
let boost_ends = vector(2)
let sample_ends = vector(2)
let vcm_moves = vector(2)
let plate_errors = vector(2)
let good = 1
let j = 0
while j lt 2
  let start = starts[j]
  let idle = start - 1n
  let boost_end = start + 50n
  let sampling = start + 450n
  let at_code = start + 690n
  let at_step = start + 790n
  let unloaded = -1
  let input = -1
  let top_boost = 1e3
  let vcm_boost = -1
  let vcm_sampling = -1
  let top_sampling = 1e3
  let top_code = 1e3
  let top_step = 1e3
  let reference = -1
  if j = 0
    meas tran unloaded find v(vptat) at=$&idle
  else
    meas tran unloaded find v(vbe) at=$&idle
  end
  meas tran input find v(vin) at=$&sampling
  meas tran top_boost find offset at=$&boost_end
  meas tran vcm_boost find v(vcm) at=$&boost_end
  meas tran vcm_sampling find v(vcm) at=$&sampling
  meas tran top_sampling find offset at=$&sampling
  meas tran top_code find offset at=$&at_code
  meas tran top_step find offset at=$&at_step
  meas tran reference find v(vref) at=$&at_code
  if unloaded lt 0.2 or input lt 0.2 or reference lt 0.5 or vcm_boost lt 0.2 or vcm_sampling lt 0.2
    let good = 0
  end
  if abs(top_boost) gt 1 or abs(top_sampling) gt 1
    let good = 0
  end
  if abs(top_code) gt 1 or abs(top_step) gt 1
    let good = 0
  end

  * held charge as an input: the plates at the channel's code, then 16 codes lower
  let step = 16*reference/1024
  let attenuation = step/(top_code - top_step)
  let held = codes[j]*reference/1024 - attenuation*top_code
  if attenuation lt 0.9 or attenuation gt 1.2
    let good = 0
  end
  let errors[j] = (held - unloaded)*1024/reference
  let plate_errors[j] = (input - unloaded)*1024/reference
  let boost_ends[j] = 1000*top_boost
  let sample_ends[j] = 1000*top_sampling
  let vcm_moves[j] = 1000*(vcm_sampling - vcm_boost)
  let j = j + 1
end

if good = 1
  let sampled_error_lsb = vecmax(abs(errors))
  let ptat_error_lsb = errors[0]
  let vbe_error_lsb = errors[1]
  let ptat_plate_error_lsb = plate_errors[0]
  let vbe_plate_error_lsb = plate_errors[1]
  let ptat_top_boost_mv = boost_ends[0]
  let vbe_top_boost_mv = boost_ends[1]
  let ptat_top_sampling_mv = sample_ends[0]
  let vbe_top_sampling_mv = sample_ends[1]
  echo "sampled_error_lsb = $&sampled_error_lsb"
  echo "ptat_error_lsb = $&ptat_error_lsb"
  echo "vbe_error_lsb = $&vbe_error_lsb"
  echo "ptat_plate_error_lsb = $&ptat_plate_error_lsb"
  echo "vbe_plate_error_lsb = $&vbe_plate_error_lsb"
  echo "ptat_top_boost_mv = $&ptat_top_boost_mv"
  echo "vbe_top_boost_mv = $&vbe_top_boost_mv"
  echo "ptat_top_sampling_mv = $&ptat_top_sampling_mv"
  echo "vbe_top_sampling_mv = $&vbe_top_sampling_mv"
  let ptat_vcm_move_mv = vcm_moves[0]
  let vbe_vcm_move_mv = vcm_moves[1]
  echo "ptat_vcm_move_mv = $&ptat_vcm_move_mv"
  echo "vbe_vcm_move_mv = $&vbe_vcm_move_mv"
end
.endc
.end
