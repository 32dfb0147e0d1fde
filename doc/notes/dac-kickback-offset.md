# Fast decisions off by 10 mV in the whole sensor

The first whole-sensor run at tt converted VPTAT to 504 against an ideal code of 528. With the controller replaced
by ideal control sources, the comparator's fast decisions on the real array flipped only when TOP stood 11 to 26 mV
above VCM, while its low-noise decisions flipped between -0.6 and +3.2 mV. The comparator alone, with 2 pF
capacitors on both inputs, flipped between 0 and +1 mV, so the array was the cause.

When the tail turns on, the input pair's gate charge (about 7 fC a side) is drawn from both inputs within 0.2 ns.
VCM is a reservoir capacitor straight to VSS and moved 3.4 mV. TOP moved 11 mV and rang, because the bottom plates
hung on switches sized only for DAC settling (2 um PMOS and 1 um NMOS behind the 512 units, about 2 ns). At that time
scale the plates float, TOP looks like a much smaller capacitance, and the fast decision, which is over within a
nanosecond, sees the difference as an offset larger than the 8 LSB that the low-noise search can repair.

The VREF and VSS switches now scale with the units of their slice (0.1 um and 0.025 um a unit, 51 um and 13 um
behind the 512 units, about 50 ps), and the same capacitive bench flips between +1.0 and +1.5 mV. A 20 pF decoupling
capacitor on VREF, or up to 200 Ohm in series with the comparator's VCM input, moved the threshold little, which
ruled out the reference line and the VCM side.
