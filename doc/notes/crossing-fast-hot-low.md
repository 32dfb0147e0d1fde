# Both codes low at ff, 1.08 V and 125 degC

`make crossings` on 2026-12-25 ran the whole sensor at ff, 1.08 V and 125 degC with bcs passives, a crossing that
the sign-off corners leave out. Both codes came out low, D_PTAT 712 against 720 and D_VBE 584 against 594, against
at most 1 LSB at the other two crossings. The sampling bench at the same corner holds 3.33 LSB less charge than the
source (VPTAT after VBE) and 2.40 LSB less in the other order, while VIN is only 1.0 and 0.17 LSB low at the
sampling instant.

## Cause

Leakage of switches that sat at VGS = 0 while open. The leakage deck (`benches/leakage.sp`) at ff, 1.08 V and
125 degC read 23 nA and 4 nA out of VCM through the two dividers' NMOS switches, less 9 nA back through their PMOS
switches, and 137 to 155 nA out of VIN through the bottom-plate switches to VSS against 91 to 101 nA in through the
switches to VREF. The first drift VCM by about 9 mV over the hold, and the second sags VPTAT while it is tracked.

## Fix

The converter now holds its charge at this corner and at the new sign-off corner fast_hot (design note Converter:
holding the charge at fast_hot). `make crossings` on 2026-12-26 converts both codes exactly here (D_PTAT 720,
D_VBE 594), with 0.05 LSB of sampled error and 0.20 mV of hold drift.
