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

Measured with `signoff sim signoff/saftemp.toml sensor --corner X -j 1`, one corner at a time:

| corner | bench time | codes (PTAT, VBE) |
|---|---|---|
| tt | 9.6 min, of which about 4.5 min replay | 529, 720 |
| slow_hot | 5.2 min | 706, 606 |
| slow_cold | 5.1 min | 433, 804 |
| fast_cold | 5.4 min | 408, 797 |

The codes at slow_hot and slow_cold are off by 3 and 24 LSB, which is the sampling-path failure of the first-cut
review (T1), not the bench.

The logic draws no current, so at tt the bench replays the first pair on the transistor netlist alone, with the
comparator's answer taken from the logic run as one 100 ps ramp a transition. The replay gave 17.1 uW for the
controller and no output that differs from the logic before any clock edge of that pair.

Two runs needed a numerical fix each.

- The replay stopped at a clock edge at 550 ns with a timestep too small, whether its rails went through 1 Ohm
  and 100 pF or not, at reltol 1e-3. reltol 1e-4 went through in 9 minutes. reltol 1e-3 with abstol 1e-10 and
  ideal rails went through in 4.5 minutes and gave the same outputs, and is what the replay uses.
- The slow_cold run stopped at 3.32 us, at a low-noise decision, after a singular matrix at a floating node inside
  a NOR4 of a DAC slice. Each of a 1 TOhm shunt on every node, reltol 1e-4 or a 0.1 ns step went through. The shunt
  costs no time, and it leaks 0.6 pA from the held top plate, so the bench uses it.

A maximum step of 0.5 ns still stopped the tt run at 4.5 us, so the 0.2 ns step stays.
