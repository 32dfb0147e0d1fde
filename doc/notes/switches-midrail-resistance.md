# Transmission gates at mid-rail, slow and cold

The plan assumed that a transmission gate's mid-rail resistance at slow_cold rises only 3 to 6 times over typical.
A DC sweep of a 1/2 um sg13_lv gate (L 0.13 um) showed otherwise:

| input | tt, 1.2 V, 27 degC | ss, 1.08 V, -40 degC |
|---|---|---|
| 0.4 V | 2.2 kOhm | 8.5 kOhm |
| 0.5 V | 3.7 kOhm | 59 kOhm |
| 0.6 V | 5.1 kOhm | 35 kOhm |
| 0.8 V | 2.4 kOhm | 3.1 kOhm |

At 1.08 V both devices sit near threshold around 0.5 V, where the ss thresholds at -40 degC leave almost no drive.
The signals themselves avoid that region at the cold end (VPTAT near 0.39 V and VBE near 0.79 V), so we sized the
mux for those points (5/10 um, below 2 kOhm) and the DAC's VIN switches in proportion to their capacitance. The
top-plate switch works at VCM, 0.6 V, all the time, so it is 2/4 um, about 17 kOhm and 40 ns with the array at
slow_cold, well inside the 450 ns that TOP stays shorted.
