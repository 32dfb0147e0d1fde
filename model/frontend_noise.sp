saftemp front end: noise on VIN as the tracking array samples it, one channel at one temperature

* model/frontend_noise.py puts ahead of this body: noise_temp, stage, level (SEL, so the channel) and the front end's
* own operating point at noise_temp (gp_start, vq1_start, vr1_start, bias_start), then .ic lines for stage 0 or
* .nodeset lines for stage 1. Stage 1 starts from the front end's operating point, and stage 0 runs only where that
* does not converge.
.csparam noise_temp_cs = {noise_temp}
.csparam stage_cs = {stage}
.csparam level_cs = {level}
.csparam vdd_cs = {vdd}

* supply and reference through their source impedance
Vsupply vdd_source 0 dc {vdd} ac 1
Rsupply vdd_source vdd 1
Vreference vref_source 0 {vref}
Rreference vref_source vref 10

* front end
Xcore gp vq1 vr1 bias vdd 0 ptat_core
Xamp vq1 vr1 bias gp vdd 0 ptat_amp
Xstart gp vr1 bias vdd 0 startup
Xout vdd 0 gp vptat vbe ptat_out

* sampling path while it tracks, with the comparator in reset on TOP
Xmux vptat vbe sel vin vdd 0 input_mux
Xdac vin vref top vcm track top_sample d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdd 0 cdac
Xvcm vref vcm top top_sample boost vdd 0 vcm_ref
Xcmp top vcm clock mode outp outn vdd 0 comparator

* controller outputs while the array tracks
Vsel sel 0 {level}
Vtrack track 0 {vdd}
Vtop_sample top_sample 0 {vdd}
Vboost boost 0 0
Vclock clock 0 0
Vmode mode 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Vd8 d8 0 0
Vd9 d9 0 0

* DC anchors on the core's loop, in stage 1 alone
* Without them Newton failed at 100 to 125 degC at each of tt, ss and ff, and gmin stepping then failed at ff and
* 125 degC. With the loop held, gmin stepping converged in every case tried. At 1 TH they are open far below 10 Hz,
* so they take no part in .noise, and they carry only the few nA by which the front end alone differs from the front
* end in this deck (printed and bounded). In stage 0 the .ic lines hold the loop, and with the anchors there as well
* the transient stopped at its first step.
.if (stage == 1)
Lanchor_gp gp anchor_gp 1e12
Vanchor_gp anchor_gp 0 {gp_start}
Lanchor_vq1 vq1 anchor_vq1 1e12
Vanchor_vq1 anchor_vq1 0 {vq1_start}
Lanchor_vr1 vr1 anchor_vr1 1e12
Vanchor_vr1 anchor_vr1 0 {vr1_start}
Lanchor_bias bias anchor_bias 1e12
Vanchor_bias anchor_bias 0 {bias_start}
.endif

.options method=gear reltol=1e-4

.control
option temp = $&noise_temp_cs

* Stage 0: the transient's starting solution, with the front end and the comparator's latch held by .ic, converges
* where a plain .op of this deck does not. Its first row gives the nodesets of stage 1. The transient op is off, so a
* start that does not converge fails at once.
if stage_cs = 0
  optran 1 1 1 0 1u 0
  set wr_vecnames
  set wr_singlescale
  set wr_precision = 10
  tran 1p 2p
  wrdata noise_start all
end

* Stage 1: .op and .noise each start afresh from the same nodesets by the same steps (Newton, then dynamic gmin
* stepping, with source stepping and the transient op off), so .noise lands on the operating point printed here.
* Q1's current is printed after both to show it.
if stage_cs = 1
  optran 1 1 0 0 1u 0
  op
  let source = v(vptat)
  if level_cs < vdd_cs/2
    let source = v(vbe)
  end
  let input = v(vin)
  let r1_drop = v(vr1) - v(xcore.vq2)
  let anchor = vecmax(abs(i(vanchor_gp)) + abs(i(vanchor_vq1)) + abs(i(vanchor_vr1)) + abs(i(vanchor_bias)))
  let core = @q.xcore.xq1.qnpn13g2[ic]
  echo "source_v = $&source"
  echo "vin_v = $&input"
  echo "r1_drop_v = $&r1_drop"
  echo "anchor_a = $&anchor"
  echo "q1_op_a = $&core"
  noise v(vin) vsupply dec 20 10 1g
  let core = @q.xcore.xq1.qnpn13g2[ic]
  echo "q1_noise_a = $&core"
  let total = onoise_total
  echo "noise_total_vrms = $&total"
  setplot noise1
  set wr_vecnames
  set wr_singlescale
  set wr_precision = 10
  wrdata noise_spectrum onoise_spectrum
end
.endc
.end
