# Front end: npn13G2 self-heating stalls the operating point

The loop deck at slow_hot stopped with "The temperature limiting function received NaN" and every current read as
nan. The npn13G2 model carries a thermal node (selft=1 by default), and the Newton iterations at 125 degC drove it
out of range before the core had settled. At 2 to 4 uA and under 0.8 V each device dissipates a few microwatts, which
with the model's thermal resistance is below 0.05 K. Every npn13G2 of the front end is therefore instantiated with
selft=0, and the operating point converges at all corners.
