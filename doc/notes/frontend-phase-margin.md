# Front end: first phase margin below the row

The first loop runs with 1 pF of Miller capacitance and 42 kOhm in series gave 47.7, 51.0, 51.3 and 43.3 deg at tt,
slow_cold, slow_hot and fast_cold, below the specification's 55 deg. GP carries the gates of every mirror unit, so
the output pole sits near 2 MHz, and the unity-gain frequency of about 1 MHz was too close to it. The capacitor is now
2 pF, which moves the unity-gain frequency to 270 to 470 kHz, and the series resistor is about 125 kOhm, which puts
the zero near the output pole. With the final 8u/8u mirror the margin is 69 to 77 deg at the four corners.

The VPTAT leg later grew from four to twelve mirror units to speed the node's recovery during tracking, which
doubled the load on GP. With the old 2 pF and 125 kOhm that moved the output pole down towards the unity-gain
frequency. The capacitor is now 42 by 42 um (about 2.6 pF) and the resistor 320 um long (about 170 kOhm), which gave
74.7 to 83.8 deg at the four corners in the sign-off run of 2026-12-25.
