PTAT core loop gain, Tian probe at the amplifier output

* supply
Vsup SUP 0 {vdd}
Rsup SUP VDD 100
Vgnd VSS 0 0

* front end, loop broken between the amplifier output (GPA) and the mirror line (GP)
Xcore GP VQ1 VR1 BIAS VDD VSS ptat_core
Xamp VQ1 VR1 BIAS GPA VDD VSS ptat_amp
Xstart GP VR1 BIAS VDD VSS startup
Xout VDD VSS GP VPTAT VBE ptat_out
Vprobe GP GPA dc 0 ac 0
Iprobe 0 GPA dc 0 ac 0

* SAR array and wire on each output, and a test current into VPTAT
XCP VPTAT VSS cap_cmim w=40u l=40u
XCB VBE VSS cap_cmim w=40u l=40u
Itest 0 VPTAT dc 0 ac 0

* amplifier alone, on copies of its supply, bias and inputs, driving a copy of the mirror line's load
* The controlled sources only sense the front end, so the loop sees no extra load. Lsolo ties the copy's output to
* GP at DC only, which holds it at the operating point in spite of over 70 dB of gain. The loop row draws no
* mismatch, and only then do the two amplifiers agree at DC and leave Lsolo without current.
Esolo_vdd SOLO_VDD 0 VDD 0 1
Esolo_bias SOLO_BIAS 0 BIAS 0 1
Esolo_inn SOLO_INN 0 VQ1 0 1
Esolo_ref SOLO_REF 0 VR1 0 1
Vsolo SOLO_INP SOLO_REF dc 0 ac 0
Xsolo SOLO_INN SOLO_INP SOLO_BIAS SOLO_GP SOLO_VDD VSS ptat_amp
Lsolo SOLO_GP GP 1e15
Xsolo_core SOLO_GP SOLO_VQ1 SOLO_VR1 SOLO_BIAS SOLO_VDD VSS ptat_core
Xsolo_start SOLO_GP SOLO_VR1 SOLO_BIAS SOLO_VDD VSS startup
Xsolo_out SOLO_VDD VSS SOLO_GP SOLO_VPTAT SOLO_VBE ptat_out
XCP_solo SOLO_VPTAT VSS cap_cmim w=40u l=40u
XCB_solo SOLO_VBE VSS cap_cmim w=40u l=40u

* starting point at 27 degC, replaced by the continuation below
.param guess_gp=0.63 guess_vq1=0.686 guess_vr1=0.686 guess_bias=0.357 guess_vq2=0.63 guess_vptat=0.516 guess_vbe=0.704
.nodeset v(GP)={guess_gp} v(VQ1)={guess_vq1} v(VR1)={guess_vr1} v(BIAS)={guess_bias} v(xcore.VQ2)={guess_vq2}
+ v(VPTAT)={guess_vptat} v(VBE)={guess_vbe}
+ v(SOLO_GP)={guess_gp} v(SOLO_VQ1)={guess_vq1} v(SOLO_VR1)={guess_vr1} v(xsolo_core.VQ2)={guess_vq2}
+ v(SOLO_VPTAT)={guess_vptat} v(SOLO_VBE)={guess_vbe}

.options method=gear reltol=1e-4
.save GP GPA VQ1 VR1 BIAS VPTAT VBE xcore.VQ2 xamp.D1 xamp.X xamp.TAIL i(Vprobe) SOLO_GP

.control
let state = vector(2)
let found = vector(8)

* Operating point by continuation: a DC sweep in temperature from 27 degC to the corner, whose last point then
* seeds the corner's own operating point. Started from typical values, a plain op needs ngspice's transient
* fallback at cold corners.
let corner = $temp
let start = 27
let step = 1
if corner < 27
  let step = -1
end
if corner = 27
  let start = 26
end
dc temp $&start $&corner $&step
let last = length(v(VPTAT)) - 1
let guess = v(GP)[last]
alterparam guess_gp = $&guess
let guess = v(VQ1)[last]
alterparam guess_vq1 = $&guess
let guess = v(VR1)[last]
alterparam guess_vr1 = $&guess
let guess = v(BIAS)[last]
alterparam guess_bias = $&guess
let guess = v(xcore.VQ2)[last]
alterparam guess_vq2 = $&guess
let guess = v(VPTAT)[last]
alterparam guess_vptat = $&guess
let guess = v(VBE)[last]
alterparam guess_vbe = $&guess
reset
op
let vds_left = v(xamp.D1) - v(xamp.TAIL)
let vds_right = v(xamp.X) - v(xamp.TAIL)
let pair_vds_mv = 1000 * min(vds_left, vds_right)
let offset_uv = 1e6 * (v(VR1) - v(VQ1))
let r1_drop_mv = 1000 * (v(VR1) - v(xcore.VQ2))
let found[5] = offset_uv

* The operating point must be the running core: inputs balanced and about UT ln 8 across R1.
* A plain .op can land on a false low-current solution, and then the bench prints no margin.
let r1_drop_ratio = r1_drop_mv / (1000 * 8.617e-5 * ($temp + 273.15) * ln(8))
if abs(offset_uv) < 5000 and r1_drop_ratio > 0.75 and r1_drop_ratio < 1.25
  let state[0] = 1
end
let tail_vds_mv = 1000 * v(xamp.TAIL)
echo "pair_vds_mv = $&pair_vds_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "r1_drop_mv = $&r1_drop_mv"

* voltage injection
alter Vprobe acmag=1
ac dec 40 0.1 1g
let vx = v(GPA)
let vy = v(GP)

* current injection
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 0.1 1g
let iprobe = i(Vprobe)
let tv = -ac1.vx / ac1.vy
let ti = -(1 + iprobe) / iprobe
let loop = (tv * ti - 1) / (tv + ti + 2)
let loopmag = mag(loop)
let loopdb = db(loop)
let loopphase = 180 / pi * cph(loop)

* A failed meas leaves its vector as it was, so each one that is read later starts at zero.
let ugf_hz = 0
let phase_at_ugf = 0
meas ac ugf_hz when loopmag=1 fall=1
meas ac phase_at_ugf find loopphase when loopmag=1 fall=1
meas ac dc_gain_db find loopdb at=0.1
let found[0] = ugf_hz
let found[1] = phase_at_ugf
let found[2] = dc_gain_db

* output impedance of VPTAT with its load
alter Iprobe acmag=0
alter Itest acmag=1
ac dec 40 0.1 1g
let zout = mag(v(VPTAT))
meas ac rout_ohm find zout at=0.1
let corner = zout / rout_ohm - 0.7071
let pole_hz = 0
meas ac pole_hz when corner=0 fall=1
let found[6] = rout_ohm
let found[7] = pole_hz

* amplifier alone, driven at its positive input
alter Itest acmag=0
alter Vsolo acmag=1
ac dec 40 0.1 1g
let solomag = mag(v(SOLO_GP))
let solodb = db(v(SOLO_GP))
let amp_ugf_hz = 0
meas ac amp_gain_db find solodb at=0.1
meas ac amp_ugf_hz when solomag=1 fall=1
let found[3] = amp_gain_db
let found[4] = amp_ugf_hz

* The margin is 180 deg plus the loop phase at the first unity-gain crossing, wrapped into -180 to 180 deg. cph
* follows the phase without jumps from 0.1 Hz, so a slip that lifts the phase past 0 deg at the crossing would
* otherwise read over 180 deg of margin.
if state[0] = 1 and found[0] > 0
  let phase_margin_deg = 180 + found[1]
  while phase_margin_deg > 180
    let phase_margin_deg = phase_margin_deg - 360
  end
  while phase_margin_deg <= -180
    let phase_margin_deg = phase_margin_deg + 360
  end
  let ugf_khz = found[0] / 1000
  let dc_gain_db = found[2]
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "ugf_khz = $&ugf_khz"
  echo "dc_gain_db = $&dc_gain_db"
end

if state[0] = 1
  let offset_uv = found[5]
  let vptat_rout_kohm = found[6] / 1000
  let amp_gain_db = found[3]
  echo "offset_uv = $&offset_uv"
  echo "vptat_rout_kohm = $&vptat_rout_kohm"
  echo "amp_gain_db = $&amp_gain_db"
end
if state[0] = 1 and found[4] > 0
  let amp_ugf_khz = found[4] / 1000
  echo "amp_ugf_khz = $&amp_ugf_khz"
end
if state[0] = 1 and found[7] > 0
  let vptat_tau_ns = 1e9 / (2 * pi * found[7])
  echo "vptat_tau_ns = $&vptat_tau_ns"
end
.endc
.end
