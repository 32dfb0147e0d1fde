# Sampled charge after the preset

Each conversion starts by presetting the bottom plates to the code that its channel gave last time, with TOP shorted
to VCM and the 2 kOhm BOOST divider holding VCM for 50 ns. The plates then move to VIN for 400 ns, and the top plate
opens at the falling edge of cycle 4. Because the preset code is within half an LSB of the input, tracking only has to
correct a step of a few LSB, which the 60 kOhm VPTAT source can do in the time it has.

## Sampling bench

The sampling bench runs the real cdac, input_mux, vcm_ref and comparator (held in reset as TOP's load). VPTAT and VBE
come from the front end's own output legs, whose mirror line is biased with UT ln 8 / R1 at the corner, so both sit
behind their real source impedance. Kit buffers (sg13g2_buf_2, as in the synthesized controller) drive SEL, TRACK,
TOP_SAMPLE, BOOST and the ten DAC bits through the controller's sequence. The bench runs a VBE conversion from a
settled start, then a VPTAT conversion preset from the VBE code and a VBE conversion preset from the VPTAT code, with
the codes of the unloaded sources at the corner (400 and 804 at slow_cold).

After each sampling instant the plates go to mid-scale, then to the channel's own code and 16 codes below it. The
charge that the array holds is read as an input from TOP - VCM at the channel's code, with the array's attenuation
taken from the 16-code step, and compared with the source just before its channel is selected. The row takes the
larger error of the two channel orders and must stay below 0.25 LSB at slow_cold and slow_hot.

## Failure

| corner | sampled error (LSB) | VPTAT after VBE (LSB) | VBE after VPTAT (LSB) | TOP - VCM, end of preset | TOP - VCM, sampling instant |
|---|---|---|---|---|---|
| slow_cold | 20.26 | +20.26 | -0.16 | -93.5 mV | -4.38 mV |
| slow_hot | 0.58 | +0.58 | +0.17 | +2.04 mV | -0.02 mV |
| tt | 1.01 | +1.01 | +0.07 | -0.81 mV | -0.03 mV |
| fast_cold | 0.25 | +0.25 | +0.05 | -0.08 mV | 0.00 mV |

At the crossing of ss with bcs passives, 1.08 V and 27 degC, the error is 4.16 LSB (TOP 28.9 mV below VCM at the end
of the preset). The TOP - VCM columns are for the VPTAT conversion. At slow_cold the VPTAT node is still 15.3 LSB high at the
sampling instant, and the held charge adds another 4.9 LSB through TOP - VCM. VBE is not affected, because its
source is about 5 kOhm.

## Cause

The preset from 804 to 400 pulls TOP 0.4 V below VCM, and only the top switch brings it back. A DC sweep of the 2/4 um
transmission gate at ss, 1.08 V and -40 degC gives these small-signal resistances:

| node voltage | NMOS | PMOS | gate |
|---|---|---|---|
| 0.50 V | 22 kOhm | 600 kOhm | 21 kOhm |
| 0.55 V | 116 kOhm | 84 kOhm | 49 kOhm |
| 0.60 V | 890 kOhm | 18 kOhm | 17 kOhm |

TOP coming up from below VCM passes 0.5 to 0.58 V, where neither device has more than a few tens of mV of overdrive,
and the PMOS, whose source is VCM, can only carry its saturation current there. TOP ends the 50 ns preset 94 mV low.
The rest of the charge then comes through the VPTAT source during tracking.

Tracking is slower than the 60 kOhm source alone suggests. The array charges from VIN through TOP, the top switch and
the VCM reservoir, which the 12 kOhm divider refills, and this loop has a slow mode of about 180 ns at tt and 220 ns
at slow_cold. Any disturbance left when the plates reach VIN therefore shrinks only to 10 to 17 % in the 400 ns of
tracking. At tt the plates meet VIN at slightly different times (the large slices break later), the array floats for
about half a nanosecond, and TOP and VCM come out 5 to 9 mV off. That is what remains at tt, slow_hot and fast_cold.

Note that a single sg13_lv finger wider than about 10 um is modelled with too little current, so every switch tried
here was drawn in fingers of 2 um (NMOS) and 4 um (PMOS).

## Fix tried, not yet met

Giving TOP its own preset divider removes the large error. It is eight units of the VCM tracking divider in parallel
(about 1.4 kOhm), with its switches at VREF and VSS where they are fully on, so TOP reaches the tracking value of VCM at
every corner. The top switch stays open during the preset, so the preset charge no longer reaches the reservoir, and
the BOOST divider on VCM is no longer needed. On the bench this gave:

| corner | sampled error (LSB) | TOP - VCM, end of preset |
|---|---|---|
| slow_cold | 0.18 | -0.18 mV |
| slow_hot | 0.48 | -0.23 mV |
| tt | 0.60 | -0.16 mV |
| fast_cold | 0.22 | -0.10 mV |

It does not meet the row at slow_hot, and with rppd on TOP the bench ran 5 to 10 times longer (a sign-off run at
slow_cold had not finished after 8 minutes, against 40 s before), so it is not in the netlist yet. Holding TOP through
the first 50 ns of tracking, closing the top switch only once the two largest slices had connected, widening the top
switch with a second tracking divider, and aligning the slices' break-before-make were no better at tt. What is left is the disturbance at the start of tracking against the slow
mode, so the next step is to shorten that mode (a stiffer VCM during tracking with a wider top switch, both scaled so
that their charge injection at the sampling instant still cancels) or to lengthen tracking in the controller.

The row is listed in the open items until then.
