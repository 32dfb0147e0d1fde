# Front end: false low-current operating points

The first start-up circuit sensed the Q1 node with an NMOS inverter. In the loop deck at slow_cold the operating
point came out with 86 pA in the core, VR1 45 mV below VQ1 and the amplifier starved, while the start-up circuit saw
0.6 V on Q1 and stayed off. VBE is logarithmic in the current, so a VBE threshold lets go at picoamps. The start-up
circuit now compares a fixed pull-up of about 0.1 uA with half of the amplifier's bias current, and it lets go only
once the core carries between about a tenth and a half of its final current.

Even with that start-up circuit, a plain `.op` sometimes settled on a solution at a fraction of the current, for
example when we tried other mirror sizes (16u/8u at slow_cold and 1.2 V gave VPTAT of 0.16 V). A transient from that
point returned to the right state within a few microseconds, so it is a solver artefact rather than a stable state,
and gmin, source stepping and `optran` did not remove it. The supply bench therefore reads every point at the end of
its own power-up transient, and the loop bench prints its margin only when the operating point shows balanced
amplifier inputs and about UT ln 8 across R1.
