# Converter: holding the charge at fast_hot

At ff, 1.32 V and 125 degC the landed converter lost its sample. Both codes of a pair came out 14 LSB low, VCM
fell by about 23 mV between the sampling instant and the last decision, and VPTAT sagged by 2.7 LSB while the array
tracked it. The cause was subthreshold leakage of switches that sit at VGS = 0 while they are open, which the four
corners of the first sign-off never showed because none of them is fast and hot at once.

## Which switches leaked

`benches/leakage.sp` holds TOP, VCM and the front-end outputs with sources and reads the currents into them, first
with the array tracking and then over a 1.148 us hold at mid-scale. It runs outside CI:

    signoff sim benches/diagnostics.toml leakage --corner fast_hot --at vdd=1.08,1.32

On the landed circuits (first form of the deck, schematic) it gave these channel currents:

| node | device | 1.08 V | 1.32 V |
|---|---|---|---|
| VCM, held | preset divider's NMOS switch XMboost_n (4 um, VGS = 0) | 23.0 nA out | 23.0 nA out |
| VCM, held | tracking divider's NMOS switch XMtrack_n (1 um, VGS = 0) | 4.3 nA out | 4.3 nA out |
| VCM, held | both dividers' PMOS switches (VSG = VREF - VDD) | 9.3 nA in | 0.03 nA in |
| VIN, tracked | bottom-plate switches to VSS, XMgnd (26.7 um, VGS = 0) | 137 to 155 nA out | 137 to 155 nA out |
| VIN, tracked | bottom-plate switches to VREF, XMref (102.6 um) | 91 to 101 nA in | 0.3 nA in |
| TOP, held | every switch on TOP | 0.3 nA | 0.3 nA |

VCM carries 2.2 pF, so 1 nA over the hold moves it by 0.5 mV. The NMOS switches alone drifted VCM by 14 mV. On VIN
the two groups of plate switches pull against each other, and their difference changes sign with the supply, which
is why the plate error is judged at both ends of the range.

## Fix

Every switch that is open while a node must hold now sees a VGS of about -0.6 V, instead of a narrower or matched
device at VGS = 0.

- **Plate rails.** The bottom-plate switches to VSS return to a rail (plate_ground) that a 64 um NMOS ties to VSS
  during the conversion and a small PMOS lifts to VDD while the plates track. The switches to VREF hang from a rail
  (plate_reference) that a 200 um PMOS ties to VREF during the conversion and a small NMOS drops to VSS while the
  plates track. The rail devices add about a third to the switches' series resistance.
- **PMOS wells at VREF.** What the rails leave is the gate-edge junction current of the PMOS switches on the plates
  (PSP ijsgat), about 0.07 nA per micron with the well at VDD at fast_hot. With the wells of the plate and divider
  PMOS switches at VREF it halves.
- **Divider rails.** Each VCM divider's switches return to rails of their own, lifted to VDD and dropped to VSS
  while that divider is off. The preset divider's rails follow BOOST, so whatever they dump on VCM at the end of the
  preset is tracked out over the next 400 ns.
- **An isolated tracking divider.** The tracking divider's rails open at the sampling instant, and the charge that
  its ends and rails dump then would land on VCM alone. The divider therefore reaches VCM, and TOP, through two equal
  gates (2/4 um) that open with TOP's own switch. What they inject goes alike into VCM and TOP, whose capacitances are
  matched, and their PMOS wells sit on the divider node, which removes the body effect near mid-rail at slow_cold.
- **Tracking strength.** The isolation gates add resistance in the tracking path, so the tracking divider was halved
  to 6 kOhm and the preset switch doubled to 8/16 um. Both restore the settling at slow_cold that the gates took away.

`benches/leakage.sp` on the final circuits (schematic, fast_hot): the array pushes 7.6 and 10.2 nA into VPTAT and VBE
while tracking at 1.32 V (6.2 and 8.9 nA at 1.08 V), nearly all of it PMOS junction current, and 0.3 nA into TOP and
0.9 nA into VCM over the hold, for -0.3 mV of TOP - VCM.

## Results

Sampling bench (`signoff sim signoff/saftemp.toml sampling --corner X -j 1`, schematic with the extracted
comparator), the held charge read at the last decision's time:

| corner | sampled error (LSB) | hold drift (mV) | plate error (LSB) |
|---|---|---|---|
| landed design, fast_hot 1.32 V | 18.06 | 11.50 | 2.67 |
| landed design, fast_hot 1.08 V | 11.16 | 7.61 | 1.01 |
| landed design, slow_cold | 1.35 | 0.05 | 0.62 |
| fast_hot 1.32 V | 0.047 | 0.21 | 0.17 |
| fast_hot 1.08 V | 0.045 | 0.20 | 0.15 |
| slow_cold | 0.14 | 0.05 | 0.19 |
| slow_hot | 0.22 | 0.15 | 0.22 |
| tt | 0.13 | 0.05 | 0.07 |
| fast_cold | 0.28 | 0.08 | 0.05 |

The sampling row is judged at slow_cold, slow_hot and fast_hot, so fast_cold's 0.28 LSB (VBE after VPTAT) is not
on it.

## Attempts that were not kept

The first attempts were read with the sampling bench as it stood then, 240 ns into the hold (old bench below).

| attempt | what happened |
|---|---|
| plate rails, one isolation gate (4/8 um) at VCM with a 0.5 pF capacitor holding the divider side | plate error 0.29 and 0.18 LSB at fast_hot, but sampled error 0.99 LSB (old bench): the gate's own charge lifted VCM by 1.1 mV as it opened, which left TOP 0.62 mV below VCM once VIN settled |
| divider rails, both dividers straight on VCM | VCM jumped 1.4 mV at the sampling instant as the rails and divider ends moved, 1.16 LSB at fast_hot 1.08 V (old bench); with the preset divider's PMOS at 4 um its level sat 20 mV below the tracking divider's, which raised the plate error to 0.34 LSB |
| matched 2/4 um gates to VCM and TOP, both dividers behind them | 0.24 and 0.21 LSB at fast_hot (old bench), but 5.6 LSB at slow_cold, where the gates' 17 kOhm near mid-rail left the 50 ns preset unfinished |
| preset divider back on VCM with its own rails, gates at 4/8 um | 0.48 LSB at slow_cold and 0.54 at fast_hot (old bench), the larger gates injecting more |
| the same with 2/4 um gates | 0.78 and 0.15 LSB (old bench) |
| 2/4 um gates with their PMOS wells on the divider node | 0.43 and 0.25 LSB (old bench) |
| tracking divider at 6 kOhm | 0.22 LSB at slow_cold (old bench), 0.28 LSB with the plates held to the last decision |

## Simulator

With the rails in the array, the operating point of the bit-weight deck (`model/dac_weights.sp`) went to NaN at
fast_hot with KLU. Sparse with the 1 TOhm shunt converges at all five corners. The controller's transistor replay in
the sensor bench stopped at 3.15 us with a timestep too small on the new recorded answer at tt, and goes through
with abstol 1e-12.
