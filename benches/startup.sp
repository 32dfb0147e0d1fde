PTAT core start-up from a 1 us supply ramp

* supply ramp from zero
* its DC value serves the operating point of the running core
Vsup SUP 0 dc {vdd} pwl(0 0 0.5u 0 1.5u {vdd})
Rsup SUP VDD 100
Vgnd VSS 0 0

* front end
Xcore GP VQ1 VR1 BIAS VDD VSS ptat_core
Xamp VQ1 VR1 BIAS GP VDD VSS ptat_amp
Xstart GP VR1 BIAS VDD SSTART startup
Vstart SSTART VSS 0
Xout VDD VSS GP VPTAT VBE ptat_out

* SAR array and wire on each output
XCP VPTAT VSS cap_cmim w=40u l=40u
XCB VBE VSS cap_cmim w=40u l=40u

* R1 replica at 2 uA
Ireplica 0 RA 2u
XRA RA RB VSS rppd w=0.5u l=16.6u b=0
XRB RB RC VSS rppd w=0.5u l=16.6u b=0
XRC RC VSS VSS rppd w=0.5u l=16.6u b=0

* starting point of the running core at 27 degC, replaced by the continuation below
.param guess_gp=0.63 guess_vq1=0.686 guess_vr1=0.686 guess_bias=0.357 guess_vq2=0.63 guess_vptat=0.516 guess_vbe=0.704
.nodeset v(GP)={guess_gp} v(VQ1)={guess_vq1} v(VR1)={guess_vr1} v(BIAS)={guess_bias} v(xcore.VQ2)={guess_vq2}
+ v(VPTAT)={guess_vptat} v(VBE)={guess_vbe}

.options method=gear reltol=1e-4
.save GP VQ1 VR1 BIAS xcore.VQ2 RA VPTAT VBE i(Vstart) i(Vsup)

.control
let found = vector(8)

* final value: the operating point of the running core at the full supply
* A DC sweep in temperature from 27 degC to the corner seeds it, because a plain op from typical values needs
* ngspice's transient fallback at cold corners. A core that never started would give the same current in the ramp
* and in a transient reference, so this value must also lie near UT ln 8 / R1. The 25% window covers amplifier
* offset, beta and the npn13G2 area mismatch.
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
let found[0] = v(RA)
let found[1] = v(VR1) - v(xcore.VQ2)
let found[4] = v(VPTAT)
let found[5] = v(VBE)

* ramp under test, read 20 us after the ramp ends at 1.5 us
tran 0.05u 21.5u
let drop = v(VR1) - v(xcore.VQ2)
let approach = drop / found[1] - 0.99
meas tran istart avg i(Vstart) from=18u to=21u
meas tran isupply avg i(Vsup) from=18u to=21u
let reached = 0
meas tran reached when approach=0 cross=last
let found[2] = drop[length(drop) - 1]
let found[3] = istart
let found[6] = isupply
let found[7] = reached

let r1 = found[0] / 2u
let i_final = found[1] / r1
let i_20 = found[2] / r1
let i_expected = 8.617e-5 * ($temp + 273.15) * ln(8) / r1
let final_error_pct = 100 * (i_final - i_expected) / i_expected
let startup_current_ua = 1e6 * abs(found[3])
let supply_current_ua = 1e6 * abs(found[6])
let core_current_ua = 1e6 * i_final
let r1_kohm = r1 / 1000
let vptat_mv = 1000 * found[4]
let vbe_mv = 1000 * found[5]
echo "core_current_ua = $&core_current_ua"
echo "r1_kohm = $&r1_kohm"
echo "final_vs_expected_pct = $&final_error_pct"

* A core that never starts gives no crossing for reached, and settles far from its final value.
* When the operating point itself is the dead state, the expected current stands in for the final value, so a dead
* core still reads about 100 %.
if abs(final_error_pct) < 25
  let settle_error_pct = 100 * abs(i_20 - i_final) / i_final
  echo "settle_error_pct = $&settle_error_pct"
  if found[7] > 0
    let startup_time_us = 1e6 * (found[7] - 1.5u)
    echo "startup_time_us = $&startup_time_us"
  end
  echo "startup_current_ua = $&startup_current_ua"
  echo "supply_current_ua = $&supply_current_ua"
  echo "vptat_mv = $&vptat_mv"
  echo "vbe_mv = $&vbe_mv"
else
  let settle_error_pct = 100 * abs(i_20 - i_expected) / i_expected
  echo "settle_error_pct = $&settle_error_pct"
end
.endc
.end
