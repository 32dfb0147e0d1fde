# Whole-sensor bench: operating point and time step

The first runs of the whole-sensor bench stopped before the first time point. Dynamic gmin stepping, true gmin stepping
and source stepping all failed, and the transient operating point that ngspice tries last ended in "timestep too
small" with every node at NaN.

Taking blocks out of an operating-point copy of the deck at tt showed two causes. While the controller is in reset
the top switch and both VCM dividers are open, so TOP and VCM have no DC path at all. And with the array in, neither
Sparse 1.3 nor KLU found the PTAT core's operating point reliably: the front end alone and the sensor without the
array both converged, the whole sensor converged or not depending on the switch sizes, and a pseudo-transient
operating point (ngspice's optran) settled in the core's zero-current state. The bench now starts TOP and VCM at
0.6 V and the front end's main nodes at their typical operating point with `.ic`, and the operating point then
converges in the first gmin step. The start-up from zero stays the startup bench's job.

The transient then stopped at random events, always with "timestep too small" at a time step of 6e-21 s: at clock
edges (0.55, 2.35 and 2.75 us) and at the regeneration of low-noise decisions (1.31, 1.41 and 1.51 us). ngspice named
the PTAT core's Q1 each time. With the front end replaced by sources it named the node VDD, and with Q1 replaced by
a diode it named Q2a, so the core was only where the failure showed. None of these moved it for good: KLU or
Sparse 1.3, reltol 1e-3 or 1e-4, abstol up to 1e-8, vntol 5e-5, rshunt, trtol 1, maxord 1, trap, itl4 100, a 1 nF
rail capacitor, an ideal supply for the controller, buffers on the comparator's clock and mode inputs, and wire
capacitance on the controller's outputs. The runs that went through had either an ideal comparator clock (which the
bench may not use) or a maximum time step of 0.2 ns. The slow integration of a low-noise decision lets the step grow
to a nanosecond or two, the latch then regenerates inside one step, and the Newton iteration that follows does not
recover once it has failed.

Fixing the case-aliased control buffers (see the note on them) did not change this. The bench now holds the time
step to 0.2 ns, which took a run at tt through 1.7 us in 6.5 minutes where every run with 0.3 ns or more had stopped
by then. The whole run then takes about half an hour a corner, three times the budget, and the cause of the
failures is still not found. It stays open in the pending list.
