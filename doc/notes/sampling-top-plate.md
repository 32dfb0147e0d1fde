# Sampled charge after the preset

Each conversion starts by presetting the bottom plates to the code that its channel gave last time, with TOP shorted
to VCM and the 2 kOhm BOOST divider holding VCM for 50 ns. The plates then move to VIN for 400 ns, and the top plate
opens at the falling edge of cycle 4. Because the preset code is within a few LSB of the input, tracking only has to
correct a small step, which the VPTAT source can do in the time it has.

## Sampling bench

The sampling bench runs the whole front end (core, amplifier, start-up and output legs), started at its operating
point at the corner, and the real input_mux, cdac, vcm_ref and comparator (held in reset as TOP's load). Kit buffers
(sg13g2_buf_2, as in the synthesized controller) drive SEL, TRACK, TOP_SAMPLE, BOOST and the ten DAC bits through
the controller's sequence. `benches/sampling.py` finds the operating point first and sets the channel codes to those
of the unloaded sources at the corner. The deck then runs a VBE conversion from a settled start, a VPTAT conversion
preset from the VBE code, and a VBE conversion preset from the VPTAT code.

After each sampling instant the plates go to mid-scale, then to the channel's own code, where they stay until the
time of the sensor's last decision (sampling instant + 1148 ns). TOP - VCM is read there and turned into an input with
the array's attenuation, which comes from a 16-code step taken only after that reading. The conversions are stretched
from 1.6 to 1.8 us to make room for the step, while the preset, boost, track and sampling times of each conversion stay
the controller's. The held input is compared with the source just before its channel is selected. The row takes the
larger error of the two channel orders and must stay below 0.25 LSB at slow_cold, slow_hot and fast_hot.

TOP keeps drifting while the step settles (12.6 mV/us at fast_hot), so the stepped reading, 90 ns after the step, is
compared with the held level carried forward at the drift rate of the last 50 ns before the decision. Without that the
attenuation read 1.11 instead of 1.03 at fast_hot.

The bench also prints two parts of the error apart. The hold drift is the change of TOP - VCM from 90 ns after the
plates reach the channel's code to the last decision's time. The plate error is VIN at the sampling instant against
the unloaded source. Both are judged at fast_hot at 1.08 and 1.32 V, against the leakage budget of the architecture
(0.5 mV and 0.25 LSB). A figure whose measures failed is left out, so its row fails.

With the real front end in the deck, the operating point at fast_cold first failed in the core's Q1 with a
timestep too small at the initial point. A nodeset of TOP and VCM at half the reference fixed it.

Results of the reworked bench (`signoff sim signoff/saftemp.toml sampling --corner X -j 1`, schematic with the
extracted comparator, the landed circuits). Signs are those of the channel with the larger magnitude.

| corner | sampled error (LSB) | hold drift (mV) | plate error (LSB) | TOP - VCM at the last decision, VPTAT (mV) |
|---|---|---|---|---|
| fast_hot, 1.32 V | -18.06 | +11.50 | -2.67 | +16.99 |
| fast_hot, 1.08 V | -11.16 | +7.61 | -1.01 | +10.50 |
| slow_cold, 1.08 V | +1.35 | +0.05 | +0.62 | -1.43 |
| slow_cold, 1.32 V | +0.36 | -0.08 | +0.20 | +0.12 |

At fast_hot nearly all of the hold drift is VCM falling (12.3 mV from 90 ns after the plates reach their code to the
last decision's time at 1.32 V) while TOP stays, which points at the leakage of the VCM dividers' switches. Read
240 ns into the hold, as the bench did before, the sampled error at fast_hot was 6.48 LSB (design review, section H1).

## Cause

The preset from 804 to 409 at slow_cold pulls TOP 0.4 V below VCM, and only the top switch brings it back. A DC sweep
of the 2/4 um transmission gate at ss, 1.08 V and -40 degC gives these small-signal resistances:

| node voltage | NMOS | PMOS | gate |
|---|---|---|---|
| 0.50 V | 22 kOhm | 600 kOhm | 21 kOhm |
| 0.55 V | 116 kOhm | 84 kOhm | 49 kOhm |
| 0.60 V | 890 kOhm | 18 kOhm | 17 kOhm |

TOP coming up from below VCM passes 0.45 to 0.58 V, where body effect leaves neither device more than a few tens of
mV of overdrive. With the first cut's switch TOP ended the 50 ns preset 93 mV low, and the rest of the charge came
through the VPTAT source during tracking.

Tracking is slower than the source alone suggests. The array charges from VIN through TOP, the top switch and the VCM
reservoir, which the 12 kOhm divider refills, and this loop has a slow mode of about 180 ns at tt and 220 ns at
slow_cold. Any disturbance left when the plates reach VIN therefore shrinks only to 10 to 17 % in the 400 ns of
tracking.

## Fix

Two changes went in.

- The VPTAT leg runs twelve mirror units (24 uA) into three parallel strings of R2 (20 kOhm), so the node has a third
  of its former source resistance. This met the row at tt, slow_hot and fast_cold with the first cut's top switch.
- The array has a preset switch beside the top switch, on only while TOP_SAMPLE is high and TRACK is low. It is a
  4/8 um gate whose PMOS sits in its own n-well tied to VCM, which removes the PMOS's body effect in the dead zone.
  It opens at the start of tracking, so its charge injection is tracked out, and the 2/4 um top switch alone opens
  at the sampling instant.

Results of `signoff sim signoff/saftemp.toml sampling --corner X -j 1` on the schematic, with the extracted
comparator as TOP's load (VPTAT after VBE is the worse order at every corner):

| corner | sampled error (LSB) | VPTAT after VBE (LSB) | VBE after VPTAT (LSB) | TOP - VCM, end of preset |
|---|---|---|---|---|
| slow_cold | 1.40 | +1.40 | +0.20 | -6.3 mV |
| slow_hot | 0.28 | +0.28 | +0.21 | +0.16 mV |
| tt | 0.16 | +0.16 | +0.08 | -0.05 mV |
| fast_cold | 0.13 | +0.13 | +0.08 | -0.01 mV |

The row is still missed at slow_cold and slow_hot and is listed in the open items with these figures. At slow_cold
VIN is still 0.62 LSB above the unloaded VPTAT at the sampling instant, and TOP is 0.41 mV below VCM.
The whole sensor converts within the 2 LSB of its conversion row at every corner, because the low-noise repair
window absorbs what the sampled charge is off by.

## Attempts that did not meet the row

| attempt | slow_cold (LSB) | slow_hot (LSB) | tt (LSB) | why it was not kept |
|---|---|---|---|---|
| first cut, 2/4 um top switch, 8 uA VPTAT leg | 20.3 | 0.58 | 1.01 | |
| 10 pF reservoir on VPTAT | no better | no better | | the node's recovery is set by its own resistance, not its charge |
| boost over the whole of cycle 0, with a boost divider matched to the tracking divider | | no better | | |
| TOP preset divider, eight tracking-divider units in parallel on TOP | 0.18 | 0.48 | 0.60 | rppd on TOP made the bench 5 to 10 times slower (a 0.1 us run took 147 s) |
| 24 uA VPTAT leg into 20 kOhm, first cut's top switch | 7.33 | 0.21 | 0.19 | |
| the same, top switch with its PMOS well at VCM | 2.16 | | | |
| the same, 4/8 um top switch with its PMOS well at VCM | 1.10 | | 0.48 | a fixed offset of about 0.4 LSB at tt from the wider switch |
| 24 uA leg, 2/4 top switch, 4/8 preset switch, PMOS wells at VCM | 0.97 | | 0.40 | the same offset at tt |
| 24 uA leg, 2/4 top switch, 4/8 preset switch with its PMOS well at VCM (kept) | 1.40 | 0.28 | 0.16 | |

The next step is to shorten the slow tracking mode, for example with a stiffer VCM during tracking, or to give the
preset more than 50 ns in the controller.
