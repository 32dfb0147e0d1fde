# Controller netlist too large for the transistor bench

The first synthesis of `rtl/sar_ctrl.sv` (`make rtl-netlist`, Yosys statistics in `build/rtl/stat.txt`) gave 335 cells
with 56 flip-flops. It kept a 10-bit preset register for each channel beside `dout`, and it formed the final code with a
decrementer of its own. Every preset register also needed a load multiplexer, because the kit has no flip-flop with an
enable, and the netlist runs on transistors in a long transient.

Because the channels strictly alternate, `dout` already holds the other channel's last code when a conversion ends, so
it now serves as the preset store. Only the first VBE conversion after reset is steered to 512. The last decision reuses
the adder of the search (step 1 down, 0 up). The netlist dropped to 244 cells, 36 flip-flops and 2342 transistors, and
the Icarus bench and the reset test pass unchanged on the RTL and on the netlist.
