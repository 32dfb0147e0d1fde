PTAT core start-up from a 1 us supply ramp

* supply ramp from zero
Vsup SUP 0 pwl(0 0 0.5u 0 1.5u {vdd})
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

.options method=gear reltol=1e-4
.save VR1 xcore.VQ2 RA VPTAT VBE i(Vstart) i(Vsup)

.control
let found = vector(8)

* settled reference: a second ramp, read after 200 us
* A core that never starts would read the same in both runs, so this value must also be near
* UT ln 8 / R1. The 25% window covers amplifier offset, beta and the npn13G2 area mismatch.
tran 0.05u 200u
let drop = v(VR1) - v(xcore.VQ2)
meas tran r1_v find v(RA) at=200u
meas tran vptat_final find v(VPTAT) at=200u
meas tran vbe_final find v(VBE) at=200u
let found[0] = r1_v
let found[1] = drop[length(drop) - 1]
let found[4] = vptat_final
let found[5] = vbe_final

* ramp under test, read 20 us after the ramp ends at 1.5 us
tran 0.05u 21.5u
let drop = v(VR1) - v(xcore.VQ2)
let approach = drop / found[1] - 0.99
meas tran istart avg i(Vstart) from=18u to=21u
meas tran isupply avg i(Vsup) from=18u to=21u
meas tran reached when approach=0 cross=last
let found[2] = drop[length(drop) - 1]
let found[3] = istart
let found[6] = isupply
let found[7] = reached

let r1 = found[0] / 2u
let i_final = found[1] / r1
let i_20 = found[2] / r1
let i_expected = 8.617e-5 * ($temp + 273.15) * ln(8) / r1
let settle_error_pct = 100 * abs(i_20 - i_final) / i_final
let final_error_pct = 100 * (i_final - i_expected) / i_expected
let startup_current_ua = 1e6 * abs(found[3])
let supply_current_ua = 1e6 * abs(found[6])
let startup_time_us = 1e6 * (found[7] - 1.5u)
let core_current_ua = 1e6 * i_final
let r1_kohm = r1 / 1000
let vptat_mv = 1000 * found[4]
let vbe_mv = 1000 * found[5]
echo "core_current_ua = $&core_current_ua"
echo "r1_kohm = $&r1_kohm"
echo "final_vs_expected_pct = $&final_error_pct"
if abs(final_error_pct) < 25
  echo "settle_error_pct = $&settle_error_pct"
  echo "startup_time_us = $&startup_time_us"
  echo "startup_current_ua = $&startup_current_ua"
  echo "supply_current_ua = $&supply_current_ua"
  echo "vptat_mv = $&vptat_mv"
  echo "vbe_mv = $&vbe_mv"
end
.endc
.end
