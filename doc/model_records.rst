Model records
=============

These records are longer than CI needs. ``make model-records`` prints them from the block figures that the model bench
saved at each corner, here those of the local ``signoff run signoff/saftemp.toml`` of 2026-12-26 on commit 08385cf.
They are model figures on the schematic front end and array and the extracted comparator, without mismatch. The error
tables carry the comparator noise with the bench's fixed seed, and the linearity is taken without it. They read
mu with the weight a = 0.87.

The linearity comes from a noise-free sweep of the input over the whole range in 0.01 LSB steps. The offset is that
of the first code edge, which the comparator's low-noise threshold sets, and the INL is taken against the line
through the first and last edges. No code is missing at any corner, and DNL and INL stay within 0.05 LSB. The error
after the two-point trim is tabulated every 15 degC at each supply, with its largest value over the 0.1 degC grid.
Every corner meets the specification's 3.0 degC, and none has failed in these records.

.. code-block:: text

   fast_cold offset_lsb = -0.015
   fast_cold dnl_lsb = 0.01
   fast_cold inl_lsb = 0.00771
   fast_cold missing_codes = 0
   fast_cold error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   fast_cold  -40.0 degC  +0.42  +0.00  +0.00
   fast_cold  -25.0 degC  +0.45  -0.18  +0.05
   fast_cold  -10.0 degC  +0.11  -0.29  -0.29
   fast_cold    5.0 degC  -0.15  -0.15  -0.53
   fast_cold   20.0 degC  -0.29  -0.55  -0.29
   fast_cold   35.0 degC  -0.46  -0.46  -0.81
   fast_cold   50.0 degC  -0.79  -0.79  -0.79
   fast_cold   65.0 degC  -0.98  -0.98  -0.65
   fast_cold   80.0 degC  -0.99  -0.99  -0.68
   fast_cold   95.0 degC  -1.16  -0.55  -0.25
   fast_cold  110.0 degC  -0.89  -0.31  -0.03
   fast_cold  125.0 degC  -1.11  +0.00  +0.55
   fast_cold largest = 1.473 degC
   fast_hot offset_lsb = 0.025
   fast_hot dnl_lsb = 0.02
   fast_hot inl_lsb = 0.02066
   fast_hot missing_codes = 0
   fast_hot error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   fast_hot  -40.0 degC  +0.39  -0.03  -0.03
   fast_hot  -25.0 degC  +0.43  -0.20  -0.38
   fast_hot  -10.0 degC  +0.08  -0.31  -0.70
   fast_hot    5.0 degC  -0.17  +0.08  -0.55
   fast_hot   20.0 degC  -0.31  -0.31  -0.31
   fast_hot   35.0 degC  -0.48  -0.48  -0.83
   fast_hot   50.0 degC  -1.14  -0.80  -0.80
   fast_hot   65.0 degC  -0.99  -0.99  -0.66
   fast_hot   80.0 degC  -1.00  -1.00  -0.68
   fast_hot   95.0 degC  -1.16  -0.56  -0.25
   fast_hot  110.0 degC  -1.19  -0.32  -0.03
   fast_hot  125.0 degC  -1.11  +0.00  +0.55
   fast_hot largest = 1.546 degC
   slow_cold offset_lsb = -0.345
   slow_cold dnl_lsb = 0.01
   slow_cold inl_lsb = 0.009873
   slow_cold missing_codes = 0
   slow_cold error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   slow_cold  -40.0 degC  +0.43  +0.00  -0.43
   slow_cold  -25.0 degC  +0.73  +0.31  -0.11
   slow_cold  -10.0 degC  +0.45  +0.45  +0.04
   slow_cold    5.0 degC  +0.67  +0.67  +0.28
   slow_cold   20.0 degC  +0.49  +0.49  +0.49
   slow_cold   35.0 degC  +0.79  +0.43  +0.43
   slow_cold   50.0 degC  +0.58  +0.58  +0.23
   slow_cold   65.0 degC  +0.53  +0.53  +0.53
   slow_cold   80.0 degC  +0.38  +0.38  +0.38
   slow_cold   95.0 degC  +0.40  +0.40  +0.40
   slow_cold  110.0 degC  -0.34  -0.04  +0.26
   slow_cold  125.0 degC  -0.58  +0.00  +0.29
   slow_cold largest = 1.075 degC
   slow_hot offset_lsb = 0.025
   slow_hot dnl_lsb = 0.05
   slow_hot inl_lsb = 0.0363
   slow_hot missing_codes = 0
   slow_hot error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   slow_hot  -40.0 degC  +0.62  +0.19  -0.24
   slow_hot  -25.0 degC  +0.45  +0.04  +0.04
   slow_hot  -10.0 degC  +0.79  +0.15  +0.39
   slow_hot    5.0 degC  +0.74  +0.74  +0.35
   slow_hot   20.0 degC  +0.78  +0.78  +0.40
   slow_hot   35.0 degC  +0.68  +0.41  +0.41
   slow_hot   50.0 degC  +0.80  +0.45  +0.45
   slow_hot   65.0 degC  +0.42  +0.42  +0.42
   slow_hot   80.0 degC  +0.24  +0.24  +0.24
   slow_hot   95.0 degC  -0.10  +0.22  +0.22
   slow_hot  110.0 degC  -0.24  +0.06  +0.06
   slow_hot  125.0 degC  -0.51  +0.07  -0.27
   slow_hot largest = 1.120 degC
   tt offset_lsb = 0.025
   tt dnl_lsb = 0
   tt inl_lsb = 0
   tt missing_codes = 0
   tt error after trim, degC, at 1.08 V, 1.2 V, 1.32 V
   tt  -40.0 degC  +0.32  -0.11  -0.11
   tt  -25.0 degC  +0.62  +0.21  +0.21
   tt  -10.0 degC  +0.54  +0.14  +0.14
   tt    5.0 degC  +0.55  +0.16  +0.16
   tt   20.0 degC  +0.42  +0.42  +0.04
   tt   35.0 degC  +0.14  +0.14  +0.14
   tt   50.0 degC  +0.37  +0.02  +0.02
   tt   65.0 degC  -0.17  -0.17  -0.17
   tt   80.0 degC  -0.22  -0.22  +0.10
   tt   95.0 degC  -0.09  -0.09  -0.09
   tt  110.0 degC  -0.41  -0.11  +0.19
   tt  125.0 degC  -0.57  +0.00  +0.28
   tt largest = 0.967 degC
