# Front end: loop gain read through the amplifier's bias leg

In the first loop deck the amplifier's bias PMOS was part of ptat_amp, with its gate on the amplifier's output
pin. Breaking the loop at that pin left the bias leg on the driving side of the probe. The injected signal then
moved the bias current, and through the 100 Ohm supply resistor it moved VDD by about as much as GP, so the deck read
a DC loop gain of 46.7 dB against an amplifier gain of 83 dB. That path is a second loop that does not pass the
break point.

The bias PMOS moved into ptat_core, which now sources BIAS into the amplifier's bias diode. Every gate on GP is on the
mirror side of the probe, and the deck reads a DC loop gain of 66 to 70 dB with an amplifier gain of 74 to 79 dB,
which matches the gain of about 0.4 from GP to the difference of the two branch nodes.
