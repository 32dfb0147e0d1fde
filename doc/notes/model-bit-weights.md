# Model: the array's bit weights

The first weight bench sampled a near-threshold input for each bit in turn (12 cycles of preset, tracking, sampling
and one bit switched, 2.4 us in all) and read TOP - VCM against the sampled residue. At tt it took 4 min 17 s of one
core, four times the whole minute that a mismatch sample may take, because the array's 1025 cap_cmim units and its
switch logic move at every edge.

The bench (`model/dac_weights.sp`) now takes the ratio of two small-signal transfers at one operating point: from
VREF to TOP with one bit on VREF, and from VIN to TOP with every bottom plate on VIN. A search threshold is VREF times
its bits' capacitance over the whole sampled capacitance, and the parasitics on TOP cancel from that ratio, so the
transfers give the weights without the nonlinear parasitic capacitance on TOP that a large transient step would see.
A 1 GOhm resistor to VCM sets the floating top plate's operating point. The bench takes 7 to 9 s, and at tt gives
512.004 LSB for bit 9 and an attenuation of 0.976 from the plates to TOP.

The charge that opening the top switch leaves on TOP is not in the AC figures. The transient bench had measured it
as -0.15 mV at tt, code-independent, and it belongs to the sampling line of the error budget.

At slow_hot the first AC bench found no operating point with KLU, fell back to a transient operating point and ran
for minutes. Sparse found it there but not at slow_cold. With the static controls of the bench, the inner nets of the
switches' NOR stacks float, as they did in the whole-sensor run, so the bench now puts the same 1 TOhm shunt on every
node. With KLU it finds the operating point at all four corners in 6 to 9 s.
