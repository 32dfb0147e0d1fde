Front-end reading against supply at 27 degC

* supply ramp, final value swept below
.param vsupply = {vdd}
Vsup SUP 0 pwl(0 0 0.5u 0 1.5u {vsupply})
Rsup SUP VDD 100
Vgnd VSS 0 0

* front end
Xcore GP VQ1 VR1 BIAS VDD VSS ptat_core
Xamp VQ1 VR1 BIAS GP VDD VSS ptat_amp
Xstart GP VR1 BIAS VDD VSS startup
Xout VDD VSS GP VPTAT VBE ptat_out

* SAR array and wire on each output
XCP VPTAT VSS cap_cmim w=40u l=40u
XCB VBE VSS cap_cmim w=40u l=40u

.options method=gear reltol=1e-4
.save VPTAT VBE

* Each point is read at the end of its own power-up transient. A plain .op can settle on a
* false low-current solution of the core, so it is not used here.
.control
let readings = vector(7)
let vptat_at = vector(7)
let vbe_at = vector(7)

* five supplies from 1.08 to 1.32 V at the deck temperature (27 degC for the row), then 17 and 37 degC at 1.2 V
let k = 0
foreach supply 1.08 1.14 1.2 1.26 1.32 1.2 1.2
  alterparam vsupply = $supply
  reset
  if k = 5
    option temp = 17
  end
  if k = 6
    option temp = 37
  end
  tran 0.1u 40u
  meas tran vptat_end find v(VPTAT) at=40u
  meas tran vbe_end find v(VBE) at=40u
  let vptat_at[k] = vptat_end
  let vbe_at[k] = vbe_end
  let readings[k] = vptat_end / (vptat_end + vbe_end)
  let k = k + 1
end

* the change over the whole supply range, in degC through the slope at 1.2 V
let slope = (readings[6] - readings[5]) / 20
let supply_readings = readings[0,4]
let reading_shift_degc = (vecmax(supply_readings) - vecmin(supply_readings)) / slope
let vptat_mv = 1000 * vptat_at[2]
let vbe_mv = 1000 * vbe_at[2]
let mu_27 = readings[2]
let slope_ppm = 1e6 * slope

* a core that did not start leaves VPTAT near zero
let sane = 1
let k = 0
while k < 7
  if vptat_at[k] < 0.2 or vptat_at[k] > 0.9 or vbe_at[k] < 0.4 or vbe_at[k] > 0.95
    let sane = 0
  end
  let k = k + 1
end
if sane = 1 and slope > 0
  echo "reading_shift_degc = $&reading_shift_degc"
  echo "vptat_mv = $&vptat_mv"
  echo "vbe_mv = $&vbe_mv"
  echo "mu_27 = $&mu_27"
  echo "slope_ppm_per_degc = $&slope_ppm"
end
.endc
.end
