# Transistor replay stopped with the clock gate in the netlist

With the clock gate in the controller (`sg13g2_lgcp_1`, see the note Clock gate without a reset), the transistor replay
of the whole-sensor bench at tt stopped part-way: `Timestep too small; time = 2.75e-06, timestep = 1.25e-20: trouble
with node "xctrl.segment_4"`. That is the rising edge that starts cycle 10 of the VBE conversion, where the first
low-noise trial is loaded. The bench fails when ngspice stops, so the sensor row at tt would have had no figure.

The replay was run outside the bench, on the recorded comparator answer, corner header and cell file of main's last
sensor run at tt, with the controller's part of the cell file written in the same form and order that sign-off uses. The
same deck with main's netlist went through in 4 min 13 s. With the new netlist:

| replay options | result |
|---|---|
| as before: gear, reltol 1e-3, abstol 1e-10, TMAX 10 ns | stopped at 2.75 us (3 min 39 s) |
| KLU | stopped at 2.75 us |
| TMAX 5 ns | stopped at 0.55 us, trouble with node `clk` |
| rshunt 1e12, as in the whole-sensor deck | through, 4 min 18 s |
| abstol 1e-11 | through, 4 min 24 s |

KLU and TMAX 5 ns were tried on a first copy of the cell file, with the kit's cells in another order, where the other
three rows came out the same. Against main's logic run, both runs that went through gave 0 differing outputs, and 16.65
uW for the controller against 16.43 uW for main's netlist. The replay now uses abstol 1e-11, which changes no element of
the circuit. Like the other step failures of this bench (the open item sensor-convergence), the cause was not found: the
stop moves with the maximum step and with small changes of the netlist.

`tests/logic/sar_ctrl_tran.sp`, which is run by hand, stopped in this session with a timestep too small at node `vdd` on
both netlists: at 2.75 us on main's and at 2.45 us on the new one, in the second conversion. Its first conversion ran
through on both.

With abstol 1e-11, `signoff sim signoff/saftemp.toml sensor --corner tt -j 1` gave logic_differences = 0, a code
error of 1 LSB (D_PTAT 529 against 528, D_VBE 721 against 720) and 81.06 uW (analog 64.42, controller 16.65), in
11 min 27 s, of which the replay took 4 min 34 s.
