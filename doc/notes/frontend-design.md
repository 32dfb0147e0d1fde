# Front end: PTAT core, amplifier, start-up and output legs

The front end makes the two voltages that the SAR converts. A PMOS mirror feeds Q1 (one npn13G2) and eight Q2
devices behind R1, and a two-stage amplifier drives the mirror gate line GP until the top of R1 sits at the
voltage of Q1. The core current is then UT ln 8 / R1, about 2.1 uA at 27 degC. Four more mirror units drive R2 and
give VPTAT, and two drive Q3 and give VBE. R1 and R2 are made of the same 8.57 kOhm rppd unit (three and seven
units), so VPTAT is 4 x 7/3 x UT ln 8 and does not depend on the sheet resistance.

## Blocks and ports

| block | ports, in order | notes |
|---|---|---|
| ptat_core | GP VQ1 VR1 BIAS VDD VSS | GP is the mirror gate line (input). VQ1 is the Q1 node, VR1 the top of R1. BIAS sources 1 uA into the amplifier's bias diode. Holds the wire estimates of GP, VQ1 and VR1. |
| ptat_amp | INN INP BIAS GP VDD VSS | INN from VQ1, INP from VR1, output on GP. BIAS is its own bias diode node. |
| startup | GP VR1 BIAS VDD VSS | Pulls GP low and holds VR1 low while the current mirrored into BIAS is small. |
| ptat_out | VDD VSS GP VPTAT VBE | VPTAT on R2 (20 kOhm) at 24 uA, VBE of Q3 at 4 uA. |

The top level instantiates them as follows (gp, vq1, vr1 and bias are internal nets):

    Xcore gp vq1 vr1 bias VDD VSS ptat_core
    Xamp vq1 vr1 bias gp VDD VSS ptat_amp
    Xstart gp vr1 bias VDD VSS startup
    Xout VDD VSS gp VPTAT VBE ptat_out

## Design choices

The mirror unit is 8u/8u for 2 uA. At slow_cold the core legs have only about 0.30 V of VSD (VBE of Q1 is 0.77 V at
1.08 V), so the unit stays at W/L 1. The long L is what holds the VPTAT leg's ratio over supply, because that leg
sits 0.2 to 0.4 V lower than the core legs. With a 4u/4u unit the reading moved 0.33 degC at 27 degC and 0.75 degC
at slow_cold over 1.08 to 1.32 V, with 8u/8u it moves 0.20 and 0.47 degC.

The amplifier follows the headroom finding of the design review (R6). The load is 40u/2u in four fingers, in weak
inversion at about 0.40 V of VSG at slow_cold, and the input pair is 4u/16u in moderate inversion at 0.39 V of VGS.
That leaves 295 mV across the pair at slow_cold, and the tail keeps 215 mV at slow_hot. The second stage device is
twice the load at twice its current, so the first stage sits balanced. The amplifier's bias diode takes its 1 uA
from a half unit in the core, so the whole front end has no other reference and needs the start-up circuit.

The loop is compensated with 2.6 pF from GP to the first-stage output through about 170 kOhm. The zero sits close
to the pole of GP, which carries the gates of 16.5 mirror units since the VPTAT leg was tripled. In the sign-off run
of 2026-12-25 the loop keeps 74.7 deg or more at the four corners, and 71.6 deg or more at the crossings that
`make crossings` ran the same day.

The start-up circuit compares a fixed 0.07 to 0.26 uA pull-up (two 0.15u/20u PMOS in series, gate at VSS) with half
of the amplifier's bias current. While the bias current is below that, KICK is high, GP is pulled low through a weak
NMOS, and VR1 is held low. Holding VR1 makes the amplifier turn its output stage off, so it does not fight the kick
through the Miller capacitor. Once the core runs, only the pull-up current flows.

Keep every PMOS finger at 10 um or less. The kit's model gives a single 60 um finger less current than a 20 um one.

## Results

The table gives the schematic runs of the loop, startup and supply benches through `build/dev/frontend.toml` at
each corner. The startup bench ramps the supply from zero in 1 us and reads the core current 20 us after the ramp.
The supply bench runs at 27 degC as the row requires.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| phase margin (deg) | 72.4 | 77.0 | 73.9 | 69.1 |
| loop unity gain (kHz) | 371 | 354 | 273 | 464 |
| loop DC gain (dB) | 68.6 | 67.2 | 66.1 | 70.1 |
| amplifier DC gain (dB) | 76.7 | 74.9 | 73.6 | 78.8 |
| amplifier unity gain (kHz) | 488 | 468 | 373 | 595 |
| input pair VDS (mV) | 543 | 295 | 572 | 579 |
| tail VDS (mV) | 333 | 380 | 215 | 423 |
| core current (uA) | 2.15 | 1.51 | 2.59 | 1.84 |
| VPTAT (mV) | 516 | 400 | 693 | 398 |
| VBE (mV) | 704 | 786 | 592 | 779 |
| VPTAT output resistance (kOhm) | 59.5 | 64.9 | 64.6 | 53.4 |
| VPTAT time constant with its load (ns) | 148 | 176 | 179 | 120 |
| start-up time to 1% (us after the ramp) | 2.1 | 1.8 | 5.9 | 1.1 |
| start-up error at 20 us (%) | below 1e-5 | below 1e-5 | below 1e-5 | below 1e-5 |
| start-up circuit current (uA) | 0.14 | 0.11 | 0.07 | 0.26 |
| supply current (uA) | 22.1 | 15.7 | 26.2 | 19.3 |
| reading shift over supply at 27 degC (degC) | 0.19 | 0.20 | 0.20 | 0.16 |

At tt the front end takes 22.1 uA from 1.2 V (26.5 uW): 9.0 uA for the core legs and the amplifier, 0.14 uA for the
start-up circuit and 12.9 uA for the output legs. Over temperature at tt the core current is 1.66, 2.15 and 2.85 uA,
VPTAT 398, 516 and 698 mV, and VBE 781, 704 and 585 mV at -40, 27 and 125 degC.

The VPTAT time constant includes the worst-case cmim load of the bench, which is above 2.4 pF. R2 alone times
2.4 pF is 156 ns at slow_cold.

The table above is for the first cut, whose VPTAT leg ran 8 uA into 60 kOhm. With the leg of 24 uA into 20 kOhm
and the larger compensation, the sign-off run of 2026-12-25 gave these figures, and the others moved little:

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| phase margin (deg) | 78.4 | 83.8 | 79.8 | 74.7 |
| supply current (uA) | 39.3 | 27.9 | 46.8 | 34.1 |
| VPTAT output resistance (kOhm) | 19.8 | 21.6 | 21.5 | 17.8 |
| VPTAT time constant with its load (ns) | 50 | 61 | 62 | 41 |

## Mismatch

Over 20 fixed-seed samples at tt (seeds 1 to 20, the startup and loop decks with the kit's mismatch libraries) the
amplifier's input offset is 0.74 mV sigma and VPTAT at 27 degC is 520 mV with 23 mV sigma (4.4%). The spread is
mostly the npn13G2 area mismatch of 10% on each device, which moves delta VBE by about 2.7 mV sigma. Every sample
started within 2.2 us and kept at least 70.8 deg of phase margin. The three samples of `--samples 3` on the supply
bench gave VPTAT of 531, 513 and 496 mV and a reading shift of 0.19 to 0.20 degC.

## Open points

The reading shift over supply is within the specification's 1.0 degC at 27 degC, but at the temperature extremes it
reaches 0.46 to 0.47 degC (slow_cold at -40 degC, slow_hot at 125 degC, fast_cold at -40 degC), above the
architecture's 0.30 degC allotment for supply. The cause is the mirror's output conductance at the different VSD of
the VPTAT leg. A cascode on that leg helps only if it holds the mirror drain at the core's VSD, which needs a bias
that tracks VQ1. That has not been tried yet.

The core current reads 1.4% to 5% above UT ln 8 / R1, rising with temperature. This comes from the npn13G2 model
(ideality above 1 and high-temperature effects) and adds curvature to VPTAT, about 1.9% at 125 degC against a pure
PTAT line through 27 degC.
