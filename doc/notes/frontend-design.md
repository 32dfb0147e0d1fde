# Front end: PTAT core, amplifier, start-up and output legs

The front end makes the two voltages that the SAR converts. A PMOS mirror feeds Q1 (one npn13G2) and eight Q2
devices behind R1, and a two-stage amplifier drives the mirror gate line GP until the top of R1 sits at the
voltage of Q1. The core current is then UT ln 8 / R1, about 2.1 uA at 27 degC. Twelve more mirror units drive R2
and give VPTAT, and two drive Q3 and give VBE. Their gates sit behind a filter resistor from GP. R1 and R2 are made
of the same 8.57 kOhm rppd unit (R1 is three in series, R2 three strings of seven in parallel), so VPTAT is
12 x 7/9 x UT ln 8 and does not depend on the sheet resistance.

## Blocks and ports

| block | ports, in order | notes |
|---|---|---|
| ptat_core | GP VQ1 VR1 BIAS VDD VSS | GP is the mirror gate line (input). VQ1 is the Q1 node, VR1 the top of R1. BIAS sources 1 uA into the amplifier's bias diode. Holds the wire estimates of GP, VQ1 and VR1. |
| ptat_amp | INN INP BIAS GP VDD VSS | INN from VQ1, INP from VR1, output on GP. BIAS is its own bias diode node. |
| startup | GP VR1 BIAS VDD VSS | Pulls GP low and holds VR1 low while the current mirrored into BIAS is small. |
| ptat_out | VDD VSS GP VPTAT VBE | VPTAT on R2 (20 kOhm) at 24 uA, VBE of Q3 at 4 uA, both legs' gates on GPF behind 190 kOhm from GP. |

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

The amplifier is sized for noise within the headroom of the design review's finding R6. A reading is one pair, so
the noise that VPTAT carries at the sampling instant goes into it, and the loop copies the amplifier's input noise
onto VPTAT about 9.6 times. The input pair is 16u/4u in four fingers, in weak inversion, and the load is 8u/8u, in
moderate inversion, so the pair has about twice the load's gm (23.6 and 10.6 uS at tt) and the load adds under
half of the pair's noise. The load's VSG of 0.52 V at slow_cold leaves 105 mV across the pair, and the tail keeps
364 mV at slow_hot. The second stage is two load units at twice the load's current, so the first stage sits
balanced. The amplifier's bias diode takes its 1 uA from a half unit in the core, so the whole front end has no
other reference and needs the start-up circuit.

The output legs' gates (about 9 pF) sit behind 190 kOhm of rppd, a corner near 90 kHz, so the noise of the
amplifier and the core reaches VPTAT and VBE only below it. The loop is not inside this filter. rppd keeps the
corner within its 10 % corner spread, where rhigh would lose a third of its value at ff and 125 degC. The gates leak
up to about 6 nA at ff and 125 degC, about 1 mV across the resistor, which is a gain error that the trim takes out.
VPTAT carries 0.25 to 0.30 mV rms at -40 degC and 0.34 to 0.36 mV at 125 degC on VIN as the array samples it (model
deck ``model/frontend_noise.sp``), against about 1 mV before the filter and the new amplifier (design note Front
end: noise at the sampling instant).

The loop is compensated with 5.2 pF from GP to the first-stage output through about 170 kOhm, and GP carries 5 pF
to VDD. Above the filter's corner GP sees the filter resistor instead of the output gates, and without the 5 pF the
loop gain stayed just below 0 dB out to 2 MHz and the loop rang. The loop keeps 66 to 74 deg of phase margin and 8
to 11 dB of gain margin at the five corners, and 65 deg or more at the crossings of `make crossings`.

The start-up circuit compares a fixed 0.07 to 0.26 uA pull-up (two 0.15u/20u PMOS in series, gate at VSS) with half
of the amplifier's bias current. While the bias current is below that, KICK is high, GP is pulled low through a weak
NMOS, and VR1 is held low. Holding VR1 makes the amplifier turn its output stage off, so it does not fight the kick
through the Miller capacitor. Once the core runs, only the pull-up current flows.

Keep every PMOS finger at 10 um or less. The kit's model gives a single 60 um finger less current than a 20 um one.

## Results

The table gives the loop, startup and supply benches at each corner (`signoff sim signoff/saftemp.toml loop startup
supply`, schematic, commit 4268c08). The startup bench ramps the supply from zero in 1 us and reads the core current
20 us after the ramp. The supply bench runs at 27 degC as the row requires.

| figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| phase margin (deg) | 70.0 | 72.1 | 73.9 | 66.0 | 66.4 |
| loop unity gain (kHz) | 240 | 182 | 224 | 303 | 266 |
| loop DC gain (dB) | 57.6 | 54.2 | 57.4 | 60.7 | 57.6 |
| amplifier DC gain (dB) | 65.1 | 61.3 | 64.6 | 68.7 | 65.6 |
| input pair VDS (mV) | 271 | 211 | 105 | 363 | 470 |
| tail VDS (mV) | 443 | 364 | 448 | 510 | 417 |
| core current (uA) | 2.15 | 2.59 | 1.51 | 1.85 | 3.18 |
| VPTAT (mV) | 516 | 692 | 399 | 397 | 705 |
| VBE (mV) | 704 | 592 | 786 | 779 | 580 |
| VPTAT output resistance (kOhm) | 19.8 | 21.5 | 21.6 | 17.8 | 18.2 |
| VPTAT time constant with its load (ns) | 51 | 62 | 61 | 41 | 42 |
| start-up time to 1 % (us after the ramp) | 3.6 | 10.4 | 3.5 | 1.9 | 4.3 |
| start-up error at 20 us (%) | 2e-6 | 0.043 | 2e-5 | 2e-6 | 2e-6 |
| start-up circuit current (uA) | 0.14 | 0.07 | 0.11 | 0.26 | 0.22 |
| supply current (uA) | 39.3 | 47.1 | 28.0 | 34.1 | 58.4 |
| reading shift over supply at 27 degC (degC) | 0.043 | 0.041 | 0.041 | 0.046 | 0.046 |

VPTAT settles within 0.01 mV 20 us after the ramp at slow_cold, tt and fast_hot, behind the gate filter. The VPTAT
time constant includes the worst-case cmim load of the bench, which is above 2.4 pF.

## Mismatch

Over 20 fixed-seed samples at tt (the startup bench with the kit's mismatch libraries, commit 4268c08) VPTAT at
27 degC spans 464 to 551 mV with 23 mV sigma (4.5 %). The spread is mostly the npn13G2 area mismatch of 10 % on each
device, which moves delta VBE by about 2.7 mV sigma. Every sample started within 3.9 us of the ramp. The loop bench
is not read on mismatch samples, because its copy of the amplifier is tied to GP at DC through Lsolo, and with two
different offsets that tie pulls the loop off its operating point. On sample 10 it read 43.7 deg, and 70.2 deg with
the tie opened.

## Open points

The reading shift over supply is within the specification's 1.0 degC at 27 degC, but at the temperature extremes it
reaches 0.47 to 0.48 degC at -40 degC and 0.88 (ss), 1.14 (tt) and 1.74 degC (ff) at 125 degC (supply bench with
`--at temp=-40,125`, commit 4268c08), above the architecture's 0.30 degC allotment for supply. The landed design
before the noise fix read 0.70 to 0.73 degC at -40 degC and 0.67, 0.97 and 1.63 degC at 125 degC in the same runs.
The model's error after trim covers these shifts at every supply, so they are judged there. The cause is the mirror's output conductance at the different VSD of
the VPTAT leg. A cascode on that leg helps only if it holds the mirror drain at the core's VSD, which needs a bias
that tracks VQ1. That has not been tried yet.

The core current reads 1.4% to 5% above UT ln 8 / R1, rising with temperature. This comes from the npn13G2 model
(ideality above 1 and high-temperature effects) and adds curvature to VPTAT, about 1.9% at 125 degC against a pure
PTAT line through 27 degC.
