# Front end: wide single-finger PMOS

While sizing the amplifier load we swept the PMOS width at 2 um length and found that a single 60 um finger carried
less current than a 20 um one at the same VSG (66 nA against 3.4 uA at 0.5 V and slow_cold). A 30 um finger was
already below the 15 um one. The kit's model is not meant for fingers that wide. The load and the second-stage PMOS
now use 10 um fingers (ng=4 and ng=8), which scale as expected, and every other device of the front end has a finger
of 8 um or less.
