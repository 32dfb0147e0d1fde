# Transistor run of the controller is slow at a 0.1 ns step

The first run of `tests/logic/sar_ctrl_tran.sp` (the Yosys netlist on the kit's transistors at tt, two conversions, 3.6 us)
took 25 min 52 s, about 7 min for each simulated microsecond. The deck gave `.tran 0.1n 3.6u`, and ngspice takes TSTEP
as the largest step when TMAX is not given, so it made about 11,600 steps a microsecond even while no gate switched.
Most of the time went into evaluating the 2342 PSP devices.

With `.tran 0.1n 3.6u 0 10n` the same run took 6 min 46 s (1.9 min a microsecond), with the same sequence and clock to
output delays within 1 ps. On a 0.8 us excerpt, `reltol=1e-3` halved the time again (46 s against 94 s). A whole-sensor
bench that runs two pairs (6.4 us) should therefore give an explicit TMAX, or the controller alone will take about
45 minutes of its 10-minute budget.
