# Comparator: kickback turned into an offset by unequal input returns

The first `comparator_ln` run at tt decided +4.2 uV the wrong way, and its inputs came out at +4.2 and -15.9 uV instead
of +10 and -10 uV. In that version the DAC capacitor on INP returned through the 500 Ohm of its plate driver, while the
VCM reservoir on INN went straight to ground.

When CLK rises the input pair turns on and draws its channel charge from both gates, about 8 fC a side in fast mode
and 5 fC in low-noise mode up to the latch threshold. This charge is nearly equal on both sides, so it only matters
where the two inputs see different impedances. Through 500 Ohm the INP side moved more, and averaged over the
integration window the comparator saw -0.31 mV in low-noise mode and -17.7 mV in fast mode on top of the input. The
same asymmetry during the opening of the sampling switches left the -6 uV that shifted both inputs.

The fix in the benches is to give both capacitors the same 50 Ohm return. The kickback is then common mode, the
averaged error falls to 0.2 uV (low-noise) and 18 uV (fast, 1.8% of the 1 mV input), and the sampled inputs come out
within 0.1 uV of the intended 10 uV.

The SAR has the same mechanism between TOP and VCM, so an offset of about Qkick x (Rtop - Rvcm) / Tint will appear
there. It is much larger in fast mode than in low-noise mode, so it adds to the fast-minus-low-noise offset that the
redundancy must cover.
