# Front end: slow start-up at slow_hot

With a strong GP pull-down and a low threshold, the startup deck at slow_hot reached its final current only about 12 us
after the ramp (tt took about 5 us). The start-up circuit let go at about 4% of the final current. Below that, the
amplifier's tail runs at tens of nanoamps, and the Miller capacitor drags the first-stage output down with GP, which
turns the output PMOS on against the pull-down. The current first jumped to 14%, collapsed to 1.5% when the kick
ended, and then grew slowly.

Two changes fixed it. The start-up circuit now also holds VR1 low during the kick, so the amplifier sees a large
negative input and keeps its output PMOS off. The pull-up of the comparator is a fixed PMOS stack instead of a device
gated by BIAS, which raises the release point to between a tenth and a half of the final current. The core now
settles within 6 us of the ramp at slow_hot and within 8 us at every supply and temperature crossing of tt, ss and
ff that we ran.
