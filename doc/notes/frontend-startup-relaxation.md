# Front end: start-up relaxation loop

With 8u/8u mirror units and a 0.3u/2u GP pull-down, the startup deck at the ss process, 1.32 V and -40 degC never
settled. It read 46% above the expected current at 20 us. The waveforms showed a 3 us cycle. The kick drove the
current well above its final value before KICK fell, the amplifier then pulled GP up hard through its large output
PMOS, and the current fell to about a tenth of its final value. There the amplifier's pull-down, which is a copy of
the core current, was too weak to recover before the start-up comparator kicked again. The release point is highest
at this crossing, near half of the final current, which closed the loop.

The GP pull-down is now a weak 0.15u/4u device. GP falls slowly enough that KICK falls near the threshold, the
current arrives from below, and the amplifier takes over without the large overshoot. All 27 crossings of process,
supply (1.08, 1.2, 1.32 V) and temperature (-40, 27, 125 degC) now settle within 8 us of the ramp.
