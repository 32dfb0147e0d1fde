# Front end: noise at the sampling instant

A reading is one conversion pair, so whatever noise VPTAT carries when TOP_SAMPLE falls goes straight into that
reading. On the landed front end a `.noise` of VIN with the input mux and the tracking array (model deck
`model/frontend_noise.sp`, 1 kHz to 1 GHz) gave 0.87 mV rms on VPTAT at -40 degC and 1.10 to 1.17 mV at 125 degC.
That is about one LSB rms on D_PTAT in every conversion, against 0.14 LSB for the low-noise comparator. With that
noise drawn on every conversion, the model read 2.13 degC at fast_hot against 1.55 degC without it, and 2.92 degC on
the worst of ten mismatch samples at fast_hot (local runs of 4d853d1). A review analysis of the same front end with
its own model of the converter put 4 of 10 slow samples and 2 of 10 fast ones over 3.0 degC.

## Cause

The amplifier's 40u/2u PMOS load ran in weak inversion at about twice the gm of its 4u/16u input pair, so the load
set most of the amplifier's noise, about 107 nV/rtHz at its input at tt. VPTAT is about 9.6 times Delta VBE, and
the loop copies the amplifier's input noise onto VPTAT with that gain up to its crossing near 280 kHz. Nothing
narrowed VPTAT's band before the array sampled it, and most of the noise lay between 100 kHz and 1 MHz.

## Fix

- The input pair is 16u/4u in four fingers, in weak inversion, and the load is 8u/8u, in moderate inversion. At tt
  the pair has 23.6 uS and the load 10.6 uS. The second stage is two load units, so X still sits at the load's VSG.
  The pair keeps 105 mV of VDS at slow_cold.
- The output legs' gates sit behind 190 kOhm of rppd. With their own capacitance that is a corner near 90 kHz, so
  the noise of the amplifier and of the core stays out of VPTAT and VBE above it. The loop is not inside this filter.
- The filter's resistor loads GP above its corner, where GP used to see only the gates. That flattened the loop gain
  just below 0 dB from 300 kHz to 2 MHz, with the phase through -180 deg at 1.8 MHz. GP now carries 5 pF of
  cap_cmim to VDD and the Miller capacitor is 5.2 pF.

VPTAT now carries 0.25 to 0.30 mV rms at -40 degC and 0.34 to 0.36 mV at 125 degC (model deck at tt, slow and fast,
local run of 45e5dc6). The whole sensor at tt read 1 LSB of code error and 86.96 uW, as before. In the CI run of
f6980e0 one pair read 1.80 degC at worst over the corners (fast_cold), and the mismatch samples 1.66 degC at tt,
1.59 degC at slow_hot and 2.55 degC at fast_hot (sample 3), each with the front end's noise drawn on every
conversion (model).

## Attempts

Each line is a schematic run at the corners named, from a scratch `.noise` of VIN with the same mux and array (1 kHz
to 1 GHz), the loop bench and a 20 nA step into VR1 at the operating point.

| attempt | result |
|---|---|
| gate filter alone, 1 MOhm of rhigh and 4 pF | 0.27 mV at tt, but a time constant near 12 us, too slow to settle after power-up |
| new amplifier alone, Miller capacitor 5.2 pF | 0.61 mV at tt and 0.70 mV at fast_hot, phase margin 51 deg at fast_hot |
| new amplifier, 200 kOhm of rhigh and 2 pF on the gates | 0.28 mV at tt and 0.34 mV at fast_hot, 83 to 97 deg at the first crossing, but 0.3 dB of gain margin: the step rang for 15 us at slow_cold, and the start-up row read 0.64 % |
| as above with 85 or 40 kOhm in series with the Miller capacitor | 53 to 58 deg, and 14 to 26 deg |
| as above with a 2.6 pF Miller capacitor | -5 deg at slow_cold |
| load 16u/8u to gain headroom | the loop crossed again at 1.9 MHz with -31 deg |
| input pair 32u/8u | 75 mV of VDS left at slow_cold |
| 10 pF from GP to VDD | 56 deg at fast_cold |
| 5 pF from GP to VDD, 150 kOhm of rhigh | 0.37 mV at fast_hot, where rhigh is a third below its value at 27 degC |
| 5 pF from GP to VDD, 160 kOhm of rppd and 2 pF | 0.30 mV at tt, 0.33 mV at fast_hot |
| 5 pF from GP to VDD, 190 kOhm of rppd, no extra capacitor (kept) | 0.31 mV at tt, 0.34 mV at fast_hot, 65 to 74 deg and 8 to 11 dB of gain margin, step settled to 1 % in 8 us |

## What else moved

- The loop bench reads its margin at the first unity crossing. The ringing above came from a second approach to
  0 dB at 1.8 MHz that the margin does not see, so the gain margin was read from a dump of the loop gain.
- The gates leak up to about 6 nA at ff and 125 degC, which drops about 1 mV across the filter's resistor. It adds
  0.09 degC at most to the front end's error after trim without quantisation (model functions on the front-end
  sweep, 1.35 against 1.26 degC at the fast corners and 1.08 V).
- VPTAT settles within 0.01 mV 20 us after a 1 us supply ramp at slow_cold, tt and fast_hot.
- The reading shift over supply, 0.05 degC at 27 degC, fell from 0.70 to 0.73 degC to 0.47 to 0.48 degC at -40 degC,
  and grew at 125 degC from 0.67, 0.97 and 1.63 degC to 0.88, 1.14 and 1.74 degC at ss, tt and ff (supply bench
  with `--at temp=-40,125`).
- The controller replay at tt stopped with a timestep too small at 3.15 us on the new comparator answer (abstol
  1e-12) and at 2.75 us with 1e-13. It went through with the whole-sensor deck's 1 TOhm shunts.
- The bit-weight deck fell to ngspice's transient op on one mismatch sample at each hot corner once those corners had
  mismatch runs. Its shunts are now 100 GOhm.
