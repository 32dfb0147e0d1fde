# Clock gate without a reset

The comparator clock was first made the kit's clock gate as it stood: `sg13g2_lgcp_1` with `~clk` on its `CLK` and
`cmp_en` on its `GATE`. Outside reset it gave the same `cmp_clk` as the NOR gate before it. Both logic benches failed
once:

| bench | figure | message |
|---|---|---|
| `sar_ctrl_tb.sv` | failures = 1 | `FAIL at 2 ns: control outputs not low in reset` |
| `sar_ctrl_reset_tb.sv` | unknown_outputs = 1 | `unknown output 5 just after reset asserted at 829.0 ns` (output 5 is `cmp_clk`) |

The gate's latch has no reset. It comes up unknown, and it is open only while its `CLK` is low, which is while `clk` is
high. If `rst_n` falls while `clk` is low, the latch keeps whatever it held, and `cmp_clk` stays at that value until
`clk` next rises: unknown after power-up, and high for the rest of the half cycle if reset comes during an evaluation.
The bench asserts reset at 1 ns, before the latch has ever been open. The reset test's first trial asserts it in a low
half after the latch has taken the enable while every register was still unknown. Both expect every output to be known,
and the bench the control outputs low, at once.

The gate's clock is now `~clk & rst_n`, one `sg13g2_nor2b_1` ahead of the gate. While `rst_n` is low that clock is low,
so the gate's output falls at once and its latch is open and takes the enable, which reset has cleared. When `rst_n` is
released in a low half, the gate's clock rises while the enable is 0, so no pulse comes out. With that change the bench
gives failures = 0 and the reset test unknown_outputs = 0, on the RTL and on the Yosys netlist, and the reset behaviour
of `cmp_clk` is the one the NOR gate had.

`rst_n` now reaches a clock path. OpenSTA infers no clock-gating check there: with gated clock checks on,
`report_checks` from `rst_n` to the gate's `CLK` finds no path. No check is needed: reset asserts asynchronously anyway,
as it did through the old gate's cleared enable, and a release at any time gives no edge on `cmp_clk`, because the
enable is 0 then.
