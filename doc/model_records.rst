Model records
=============

These records are longer than CI needs. ``make model-records`` prints them from the block figures that the model bench
saved at each corner, here those of the local ``signoff run signoff/saftemp.toml`` of 2026-12-25 on commit 3323842.
They are model figures on the schematic front end and array and the extracted comparator, without mismatch. The error
tables carry the comparator noise with the bench's fixed seed, and the linearity is taken without it. The error tables
were printed with the plain ratio (a = 1), before the weight a = 0.87, and the next sign-off run will replace them.

The linearity comes from a noise-free sweep of the input over the whole range in 0.01 LSB steps. The offset is that
of the first code edge, which the comparator's low-noise threshold sets, and the INL is taken against the line
through the first and last edges. No code is missing at any corner, and DNL and INL stay within 0.03 LSB. The error
after the two-point trim is tabulated every 15 degC at each supply, with its largest value over the 0.1 degC grid.
Every corner meets the specification's 3.0 degC, and none has failed in these records.

.. code-block:: text

   fast_cold offset_lsb = -0.015
   fast_cold dnl_lsb = 0.01
   fast_cold inl_lsb = 0.007779
   fast_cold missing_codes = 0
   fast_cold error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   fast_cold  -40.0 degC  +0.43  +0.00  +0.00
   fast_cold  -25.0 degC  +0.86  +0.22  +0.45
   fast_cold  -10.0 degC  +0.83  +0.43  +0.43
   fast_cold    5.0 degC  +0.80  +0.80  +0.42
   fast_cold   20.0 degC  +0.82  +0.56  +0.82
   fast_cold   35.0 degC  +0.73  +0.73  +0.38
   fast_cold   50.0 degC  +0.40  +0.40  +0.40
   fast_cold   65.0 degC  +0.13  +0.13  +0.46
   fast_cold   80.0 degC  -0.03  -0.03  +0.28
   fast_cold   95.0 degC  -0.43  +0.17  +0.46
   fast_cold  110.0 degC  -0.48  +0.09  +0.37
   fast_cold  125.0 degC  -1.07  +0.00  +0.53
   fast_cold largest = 1.237 degC
   slow_cold offset_lsb = -0.345
   slow_cold dnl_lsb = 0.01
   slow_cold inl_lsb = 0.009785
   slow_cold missing_codes = 0
   slow_cold error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   slow_cold  -40.0 degC  +0.44  +0.00  -0.44
   slow_cold  -25.0 degC  +1.13  +0.70  +0.27
   slow_cold  -10.0 degC  +1.15  +1.15  +0.74
   slow_cold    5.0 degC  +1.61  +1.61  +1.21
   slow_cold   20.0 degC  +1.57  +1.57  +1.57
   slow_cold   35.0 degC  +1.94  +1.58  +1.58
   slow_cold   50.0 degC  +1.72  +1.72  +1.37
   slow_cold   65.0 degC  +1.59  +1.59  +1.59
   slow_cold   80.0 degC  +1.29  +1.29  +1.29
   slow_cold   95.0 degC  +1.08  +1.08  +1.08
   slow_cold  110.0 degC  +0.04  +0.34  +0.64
   slow_cold  125.0 degC  -0.57  +0.00  +0.28
   slow_cold largest = 2.220 degC
   slow_hot offset_lsb = 0.025
   slow_hot dnl_lsb = 0.03
   slow_hot inl_lsb = 0.02379
   slow_hot missing_codes = 0
   slow_hot error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   slow_hot  -40.0 degC  +0.64  +0.19  -0.25
   slow_hot  -25.0 degC  +0.85  +0.43  +0.43
   slow_hot  -10.0 degC  +1.50  +0.85  +1.09
   slow_hot    5.0 degC  +1.67  +1.67  +1.27
   slow_hot   20.0 degC  +1.86  +1.86  +1.48
   slow_hot   35.0 degC  +1.84  +1.56  +1.56
   slow_hot   50.0 degC  +1.95  +1.60  +1.60
   slow_hot   65.0 degC  +1.49  +1.49  +1.49
   slow_hot   80.0 degC  +1.15  +1.15  +1.15
   slow_hot   95.0 degC  +0.59  +0.90  +0.90
   slow_hot  110.0 degC  +0.15  +0.44  +0.44
   slow_hot  125.0 degC  -0.50  +0.07  -0.26
   slow_hot largest = 2.198 degC
   tt offset_lsb = 0.025
   tt dnl_lsb = 0
   tt inl_lsb = 0
   tt missing_codes = 0
   tt error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   tt  -40.0 degC  +0.33  -0.11  -0.11
   tt  -25.0 degC  +1.03  +0.61  +0.61
   tt  -10.0 degC  +1.26  +0.85  +0.85
   tt    5.0 degC  +1.50  +1.11  +1.11
   tt   20.0 degC  +1.51  +1.51  +1.14
   tt   35.0 degC  +1.31  +1.31  +1.31
   tt   50.0 degC  +1.53  +1.19  +1.19
   tt   65.0 degC  +0.91  +0.91  +0.91
   tt   80.0 degC  +0.71  +0.71  +1.03
   tt   95.0 degC  +0.61  +0.61  +0.61
   tt  110.0 degC  -0.01  +0.28  +0.57
   tt  125.0 degC  -0.56  +0.00  +0.28
   tt largest = 1.873 degC
