# Whole-sensor bench: controller as logic

With the controller's 2342 PSP transistors in the deck, the whole-sensor bench took 26 to 34 minutes of one core a
corner, three times its budget, and ngspice stopped the slow_cold and fast_cold runs with a timestep too small.
Three quarters of the time went into the controller, whose gates switch only at clock edges.

The controller now runs as its gate-level netlist inside ngspice. `flow/synth.tcl` writes the netlist before the
port buffers (`build/rtl/sar_ctrl_core.v`), `flow/logic_wrapper.py` writes a d_cosim wrapper around it, and Icarus
runs it with the kit's cell models through `simulation="ivlng"`. The wrapper, `sar_ctrl_logic`, keeps the netlist's
own port buffers (sg13g2_buf_8 on the inputs, sg13g2_buf_2 on the outputs) on transistors, so every analog block is
still driven by a real cell with a real edge. Its name differs from the cell `sar_ctrl`, which signoff would replace
by the transistor netlist.

Measured with `signoff sim signoff/saftemp.toml sensor --corner X -j 1`, one corner at a time, on the schematic
front end and array with the extracted comparator:

| corner | bench time | codes (PTAT, VBE) | ideal codes | code error |
|---|---|---|---|---|
| tt | 12.2 min, of which 5.0 min replay | 529, 721 | 528, 720 | 1 LSB |
| slow_hot | 7.0 min | 709, 606 | 709, 605 | 1 LSB |
| slow_cold | 7.6 min | 411, 804 | 409, 804 | 2 LSB |
| fast_cold | 7.7 min | 407, 797 | 407, 797 | 0 LSB |

The tt run is over the 10 minutes of its budget and is listed in the open items. An earlier array with a delay cell
on each switch's break-before-make sense line took 10.5 minutes for the logic run alone at tt, and 7.2 without them.

The logic draws no current, so at tt the bench replays the first pair on the transistor netlist alone, with the
comparator's answer taken from the logic run as one 100 ps ramp a transition. At tt the replay gave 16.4 uW for the
controller and no output that differs from the logic before any clock edge of that pair.

Two runs needed a numerical fix each.

- The replay stopped at a clock edge at 550 ns with a timestep too small, whether its rails went through 1 Ohm
  and 100 pF or not, at reltol 1e-3. reltol 1e-4 went through in 9 minutes. reltol 1e-3 with abstol 1e-10 and
  ideal rails went through in 4.5 minutes and gave the same outputs, and is what the replay uses. With the
  controller of five fast and six low-noise decisions it stopped again at 550 ns, and with 100 ps clock edges
  neither reltol 1e-4, a 1 TOhm shunt, maxord 2, trap nor a 10 ps print step went through. Clock edges of 300 ps
  did, and the replay's clock now has them. Its clock crossings lie 100 ps after those of the logic run, which the
  cycle-by-cycle comparison does not see. To shorten the replay, abstol 1e-9, trtol 10 and vntol 1e-5 were tried
  with 300 ps edges and stopped, and reltol 2e-3 went through in 4.5 minutes, which does not bring tt within budget.
- The slow_cold run stopped at 3.32 us, at a low-noise decision, after a singular matrix at a floating node inside
  a NOR4 of a DAC slice. Each of a 1 TOhm shunt on every node, reltol 1e-4 or a 0.1 ns step went through. The shunt
  costs no time, and it leaks 0.6 pA from the held top plate, so the bench uses it.

A maximum step of 0.5 ns still stopped the tt run at 4.5 us, so the 0.2 ns step stays.
