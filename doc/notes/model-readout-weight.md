# Model: the readout weight

The host now reads mu = a D_PTAT / (D_VBE + a D_PTAT) with a = 0.87 for every part. The constant is
`READOUT_WEIGHT` in `model/saftemp_model.py`, and the ratio, the trim, the error budget and the model records all
take it from there. The plain ratio (a = 1) left up to 1.74 degC of curvature after the two-point trim at the slow
corners and 1.30 degC at tt, the largest share of the budget.

## How a was chosen

We picked a as the value that gives the smallest largest error after the trim at tt and 1.2 V, read without
quantisation, on a recorded typical front end. The front end is `tests/cases/model/frontend_tt.csv`, written by
`model/frontend_case.py` from `signoff sim model/decks.toml frontend --corner tt -j 1` on commit 13e15d1 (schematic,
selft=0, VPTAT and VBE every 1 degC at 1.08, 1.2 and 1.32 V). `model/readout_weight.py` scans a from 0.60 to 1.10 in
steps of 0.01 through the model's own ratio, trim and readings:

```
python3 model/readout_weight.py tests/cases/model/frontend_tt.csv
```

All figures below are model, at 1.2 V, on that front end:

| a | error after trim, no quantisation | error after trim, ideal 10-bit converter | VBE + a VPTAT over -40 to 125 degC |
|---|---|---|---|
| 0.66 (flattest denominator) | 2.18 degC | 2.33 degC | 0.73 mV |
| 0.85 | 0.29 degC | 0.59 degC | 57.6 mV |
| 0.86 | 0.22 degC | 0.64 degC | 60.6 mV |
| 0.87 (chosen) | 0.21 degC | 0.69 degC | 63.6 mV |
| 0.88 | 0.28 degC | 0.75 degC | 66.6 mV |
| 1.00 (plain ratio) | 1.30 degC | 1.71 degC | 102.5 mV |

The finer minimum lies at 0.867. The weight of the flattest denominator reads worse than the plain ratio, because
VPTAT itself bends upward (1.76 mV/K from -40 to 27 degC, 1.85 mV/K from 27 to 125 degC), so a constant denominator
leaves that bend in mu.

With an ideal 10-bit converter the smallest figure falls at 0.85 instead. We did not choose by that column, because
quantisation at the two trim points and at the reading depends on where this one front end's voltages fall against
the code edges. With the same functions and case, a reference moved by up to 1 % or a common threshold of 0.3 mV
moved that minimum anywhere from 0.83 to 0.89, while the curvature column does not depend on either. A fixed weight
for every part should follow the curvature, which is what it can cancel.

## Check on the full model at tt

`signoff sim signoff/saftemp.toml model --corner tt -j 1 --samples 0` with a = 0.87 (model files of commit f63244b,
2026-12-26, 9.0 min) swept the same front end to within 1 nV and gave temp_error_degc = 0.967 over the three
supplies, with the tt array, comparator thresholds and noise. Its codes agreed with its own whole-sensor pair within
1 LSB. From the block figures that this run saved, the same model gives
1.87 degC with a = 1, 2.49 degC with a = 0.66 and 0.97 degC with a = 0.85. The supply (0.62 degC) and quantisation
(0.57 degC) are now the largest shares at tt, and the curvature is 0.21 degC.

## Tests

`tests/test_model.py` reads the recorded front end and checks that the curvature after trim stays within 0.3 degC
with the constant and exceeds it with a = 1, and that the constant is the scan's minimiser. The ideal front end of
the quantisation tests now has a VBE slope that keeps VBE + a VPTAT flat, so its mu stays a straight line under the
weight and those tests still see quantisation alone.
