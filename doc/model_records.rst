Model records
=============

These records are longer than CI needs. ``make model-records`` prints them from the block figures that the model bench
saved at each corner, here those of the CI run of 2026-12-27 on commit f6980e0. They are model figures on the
schematic front end and array and the extracted comparator, without mismatch. The error tables carry the comparator's
and the front end's noise with the bench's fixed seed, one pair a reading, and the linearity is taken without them.
They read mu with the weight a = 0.87.

The linearity comes from a noise-free sweep of the input over the whole range in 0.01 LSB steps. The offset is that
of the first code edge, which the comparator's low-noise threshold sets, and the INL is taken against the line
through the first and last edges. No code is missing at any corner, and DNL and INL stay within 0.05 LSB. The error
after the two-point trim is tabulated every 15 degC at each supply, with its largest value over the 0.1 degC grid.
Every corner meets the specification's 3.0 degC, and none has failed in these records.

.. code-block:: text

   readout weight a = 0.87
   fast_cold offset_lsb = -0.125
   fast_cold dnl_lsb = 0.01
   fast_cold inl_lsb = 0.005313
   fast_cold missing_codes = 0
   fast_cold error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   fast_cold  -40.0 degC  +0.05  +0.05  -0.37
   fast_cold  -25.0 degC  +0.19  -0.04  -0.22
   fast_cold  -10.0 degC  -0.06  -0.45  -0.06
   fast_cold    5.0 degC  -0.22  -0.22  -0.60
   fast_cold   20.0 degC  -0.88  -0.52  -0.88
   fast_cold   35.0 degC  -1.04  -0.68  -0.68
   fast_cold   50.0 degC  -0.96  -0.90  -0.90
   fast_cold   65.0 degC  -1.31  -0.98  -0.98
   fast_cold   80.0 degC  -1.51  -1.19  -0.87
   fast_cold   95.0 degC  -1.53  -0.92  -0.31
   fast_cold  110.0 degC  -1.13  -0.25  +0.04
   fast_cold  125.0 degC  -0.93  -0.09  +0.75
   fast_cold largest = 1.797 degC
   fast_hot offset_lsb = 0.135
   fast_hot dnl_lsb = 0.02
   fast_hot inl_lsb = 0.01795
   fast_hot missing_codes = 0
   fast_hot error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   fast_hot  -40.0 degC  +0.29  -0.13  -0.13
   fast_hot  -25.0 degC  -0.01  -0.23  -0.01
   fast_hot  -10.0 degC  -0.03  -0.26  -0.26
   fast_hot    5.0 degC  -0.44  -0.44  -0.19
   fast_hot   20.0 degC  -0.48  -0.48  -0.75
   fast_hot   35.0 degC  -0.92  -0.92  -0.57
   fast_hot   50.0 degC  -0.87  -0.52  -0.52
   fast_hot   65.0 degC  -1.24  -0.91  -0.91
   fast_hot   80.0 degC  -1.47  -1.15  -0.83
   fast_hot   95.0 degC  -1.52  -0.91  -0.30
   fast_hot  110.0 degC  -1.14  -0.26  -0.26
   fast_hot  125.0 degC  -1.24  +0.21  +0.43
   fast_hot largest = 1.739 degC
   slow_cold offset_lsb = -0.395
   slow_cold dnl_lsb = 0.01
   slow_cold inl_lsb = 0.009648
   slow_cold missing_codes = 0
   slow_cold error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   slow_cold  -40.0 degC  +0.50  +0.07  -0.36
   slow_cold  -25.0 degC  +0.38  +0.38  -0.04
   slow_cold  -10.0 degC  +0.52  +0.52  +0.52
   slow_cold    5.0 degC  +0.75  +0.75  +0.75
   slow_cold   20.0 degC  +0.57  +0.57  +0.19
   slow_cold   35.0 degC  +0.51  +0.51  +0.88
   slow_cold   50.0 degC  +0.60  +0.95  +0.66
   slow_cold   65.0 degC  +0.62  +0.96  +0.32
   slow_cold   80.0 degC  +0.15  +0.47  +0.47
   slow_cold   95.0 degC  +0.18  +0.50  +0.49
   slow_cold  110.0 degC  +0.09  +0.39  +0.39
   slow_cold  125.0 degC  -0.78  -0.19  +0.10
   slow_cold largest = 1.262 degC
   slow_hot offset_lsb = 0.145
   slow_hot dnl_lsb = 0.05
   slow_hot inl_lsb = 0.0326
   slow_hot missing_codes = 0
   slow_hot error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   slow_hot  -40.0 degC  +0.26  +0.26  -0.18
   slow_hot  -25.0 degC  +0.54  +0.54  +0.12
   slow_hot  -10.0 degC  +0.89  +0.24  +0.89
   slow_hot    5.0 degC  +0.85  +0.85  +0.45
   slow_hot   20.0 degC  +0.90  +0.90  +0.26
   slow_hot   35.0 degC  +0.55  +0.82  +0.82
   slow_hot   50.0 degC  +0.25  +0.60  +0.60
   slow_hot   65.0 degC  +0.25  +0.59  +0.59
   slow_hot   80.0 degC  +0.40  +0.09  +0.42
   slow_hot   95.0 degC  -0.22  +0.10  +0.41
   slow_hot  110.0 degC  -0.34  +0.27  +0.27
   slow_hot  125.0 degC  -0.58  +0.00  +0.29
   slow_hot largest = 1.229 degC
   tt offset_lsb = 0.135
   tt dnl_lsb = 0.01
   tt inl_lsb = 0.006614
   tt missing_codes = 0
   tt error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   tt  -40.0 degC  +0.14  +0.14  -0.08
   tt  -25.0 degC  +0.28  +0.28  +0.28
   tt  -10.0 degC  +0.50  +0.50  +0.50
   tt    5.0 degC  +0.32  +0.32  +0.32
   tt   20.0 degC  +0.25  +0.25  +0.25
   tt   35.0 degC  +0.03  +0.31  +0.31
   tt   50.0 degC  -0.03  +0.32  +0.32
   tt   65.0 degC  -0.17  +0.16  +0.16
   tt   80.0 degC  -0.48  -0.16  +0.17
   tt   95.0 degC  -0.59  +0.03  +0.34
   tt  110.0 degC  -0.53  +0.07  +0.07
   tt  125.0 degC  -0.63  -0.05  +0.23
   tt largest = 1.045 degC
