# Both codes low at ff, 1.08 V and 125 degC

`make crossings` on 2026-12-25 ran the whole sensor at ff, 1.08 V and 125 degC with bcs passives, a crossing that
the sign-off corners leave out. Both codes came out low, D_PTAT 712 against 720 and D_VBE 584 against 594, against
at most 1 LSB at the other two crossings. The sampling bench at the same corner holds 3.33 LSB less charge than the
source (VPTAT after VBE) and 2.40 LSB less in the other order, while VIN is only 1.0 and 0.17 LSB low at the
sampling instant.

## Cause

Not confirmed. In the sensor run VCM drifts 17.8 mV down from the sampling instant to the last decision, against
4.1 to 7.5 mV at the sign-off corners, so the error grows while the array holds its charge. Leakage through the
switches that are all off then (the two VCM dividers' switches and the top-plate switches) is the likely mechanism
at ff and 125 degC. An array without the preset switch gives the same sampled error (3.34 LSB), and so does the
preset switch with its PMOS well at VDD (3.31 LSB), so neither is the cause.

## Fix

None yet. The next step is to measure the leakage into VCM and TOP on their own at this corner, then to try longer
or balanced off switches in vcm_ref. The item is in the open items as crossing-fast-hot-low.
