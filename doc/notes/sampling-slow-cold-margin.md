# Conversion margin at slow_cold

At slow_cold the whole sensor converts VPTAT 2 LSB high (D_PTAT 411 against an ideal 409), exactly at the 2 LSB of
the conversion row. Every error of the sampling path pushes the held charge the same way at that corner, so they add
up. The sensor bench and the sampling bench also seemed to disagree about TOP - VCM at the sampling instant (3.13 mV
against 0.41 mV), and that difference turned out to lie in the benches.

## Where the 2 LSB come from

The figures below are from one sensor run (`signoff sim signoff/saftemp.toml sensor --corner slow_cold -j 1`,
schematic with the extracted comparator, controller as logic) and from the reworked sampling bench at the same corner
(`signoff sim signoff/saftemp.toml sampling --corner slow_cold -j 1`, schematic). Both take VPTAT after VBE, and
every part is given as the input that the array holds above the unloaded VPTAT.

| part | sensor | sampling bench |
|---|---|---|
| VIN at the sampling instant against the unloaded VPTAT (plate error) | +0.82 LSB | +0.62 LSB |
| TOP - VCM at the sampling instant | -0.56 mV, so +0.57 LSB | -0.41 mV, so +0.42 LSB |
| held charge, change from the sampling instant to the last decision | -0.51 mV, so +0.52 LSB | -0.30 mV, so +0.31 LSB |
| held input above the source | +1.92 LSB | +1.35 LSB (the sampled error) |

The unloaded VPTAT is 0.39958 V, or 409.17 LSB, in the sensor run. Adding 1.92 LSB gives 411.09, and the SAR indeed
kept its last trial of 411 with TOP 0.11 mV below VCM. The comparator and the search add nothing that shows.

The hold change in the sensor is read from TOP - VCM 3 ns before the last comparator clock edge, with the residue
of the last trial taken out at the plate-to-TOP ratio of 0.976. In the sampling bench it is the same difference
formed from its own readings, since its plates sit at the channel's code. Of the bench's -0.30 mV, only +0.05 mV
accrues while the plates hold their code, and the rest comes as TOP_SAMPLE opens the top switch and the VCM divider.

## Which TOP - VCM is right

Both benches measure what they say, but the 3.13 mV did not come from a conversion that the sensor bench judges. The
sensor figure was the worst over all four conversions of the run, and 3.13 mV belongs to the first VBE conversion
after reset. Its preset comes from mid-scale (512 against a code of 804), a step that no later conversion sees, and
its code is never flagged VALID. In the judged VPTAT conversion TOP sits 0.56 mV below VCM at the sampling instant,
which is within 0.15 mV of the sampling bench. The sensor bench now takes its TOP and VCM figures from the judged
pair only.

The sensor's VCM drift figure had a fault of its own. It read VCM 2 ns before the end of the conversion, while the
comparator still evaluates and its kickback holds VCM 4.4 mV low at slow_cold. Read before the last comparator clock
edge, VCM moves +0.55 mV from the sampling instant, nearly all of it the divider's charge as it opens, against the
-4.06 mV reported before. If the VCM drifts quoted for fast_hot and tt in the design review (section H1) came from
this figure, they include the kickback as well.

Two differences remain between the benches, and neither is in the circuit.

- **Preset.** The sensor's judged VPTAT conversion is preset from 416, the code of the first conversion, while the
  bench presets from the source's own code (409). The 7 LSB larger preset step costs 0.2 LSB of plate error. In
  steady operation the preset is the channel's last code, 411 here, which is worth about 0.06 LSB.
- **Simulator options.** The sensor deck runs with a 1 TOhm shunt on every node (rshunt), reltol 1e-3, abstol
  1e-8 and a 0.2 ns maximum step. Running the sampling deck with these options one at a time shows that the shunt
  moves the sampled charge most, although it leaks only 0.3 uV from a floating 2.2 pF node over a hold (checked on
  a lone capacitor). We did not find where it acts. The 0.2 ns step alone moves it by 0.14 LSB, which is about the
  numerical accuracy to expect of the held charge in these benches.

| sampling deck at slow_cold, 1.08 V | sampled error (LSB) | hold drift, VPTAT (mV) | TOP - VCM at last decision (mV) |
|---|---|---|---|
| as in the bench (reltol 1e-4, 1 ns step) | 1.35 | +0.05 | -1.43 |
| with a 0.2 ns step | 1.49 | -0.07 | -1.57 |
| with rshunt 1e12 | 1.78 | -0.30 | -1.85 |
| with rshunt 1e12, abstol 1e-8, 0.2 ns step | 1.71 | -0.22 | -1.78 |
| with rshunt 1e12, reltol 1e-3, 0.2 ns step | 1.70 | -0.22 | -1.77 |
| with all the sensor deck's options | 1.70 | -0.22 | -1.77 |

The sensor's hold change of -0.51 mV is therefore about 0.3 mV more negative than the circuit's, and its D_PTAT at
slow_cold is pushed up by roughly 0.35 LSB by the deck's options. With that taken out the sensor and the sampling
bench agree within about 0.15 mV on the hold, so the comparator's kickback leaves no net charge on TOP that matters
here. The sampling bench is the right one for the held charge. Its options are the tighter ones, and it reads the
conversion that the sensor judges in steady operation.

## What would give the margin

The held charge is 1.35 LSB high in the sampling bench, against 0.25 LSB allowed by the sampling row. Bringing the
row within its limit would leave the conversion about 1 LSB from its ideal code at slow_cold. The three parts call for
separate fixes.

- The plate error (+0.62 LSB) is VPTAT still recovering at the sampling instant. In the sensor run the node itself
  is 0.78 LSB above its unloaded value then, so the slow tracking mode described in the design note on the sampled
  charge after the preset has not yet settled. A stiffer VCM while tracking, or a longer preset in the controller, shortens it.
- TOP - VCM at the sampling instant (-0.41 mV) is what is left of the 6.3 mV that TOP is off VCM at the end of the
  50 ns preset. The same two changes help it.
- The step of about -0.35 mV comes as TOP_SAMPLE falls, from the charge that the top switch injects into TOP
  against what the VCM divider's switches inject into VCM. Matching the two, for example with a half-size dummy on
  TOP or a switch on the VCM side sized to inject the same charge, takes it out without costing settling time.

For the benches, we recommend that the sensor deck's rshunt be replaced by a shunt on the one node that needed it
(the floating node in a DAC slice's NOR stack at a low-noise decision at slow_cold), or be raised until the
sampled charge no longer moves, and that the sampling and sensor figures be compared only after that.

## After the hold fix

The changes for fast_hot (design note Converter: holding the charge at fast_hot) went the way this section asks.
The tracking divider is now 6 kOhm and the preset switch 8/16 um, and the tracking divider reaches VCM and TOP
through matched gates, so the divider's charge no longer lands on VCM alone as TOP_SAMPLE falls. At slow_cold the
sampling bench now holds 0.14 LSB above the source (plate error 0.19 LSB, hold drift 0.05 mV), and one sensor run
(`signoff sim signoff/saftemp.toml sensor --corner slow_cold -j 1`, schematic with the extracted comparator) converts
the judged pair exactly (D_PTAT 409, D_VBE 804), with TOP 0.02 mV below VCM at the sampling instant. The margin to
the conversion row at slow_cold is therefore 2 LSB. The sensor deck keeps its 1 TOhm shunt, and the sampling bench
remains the reference for the held charge.
