# Controller through the OpenROAD flow

`python3 flow/openroad/run.py` takes `rtl/sar_ctrl.sv` through the stock OpenROAD-flow-scripts platform ihp-sg13g2
(`$FLOW_HOME`, by default `/opt/orfs/flow`) to a routed and filled layout in `build/openroad/`. It then times the final
layout in a fresh OpenROAD session for each of the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty views,
with the flow's own SPEF and the 5 % early and late derate of `flow/openroad/sar_ctrl.sdc` at a 10 MHz clock. Last, it
runs the detailed router's DRC on the final layout. It prints exactly three lines, each read from a tool's report:

```
setup_slack_ns = 6.460
hold_slack_ns = 0.103
route_violations = 0
```

The slacks are the worst over both corners, and the violation count is that of the final layout. Any failure (a tool
that exits non-zero or runs over its time-out, a missing report, a line that does not parse, a report that disagrees
with its log) makes the script exit with 1 and print no figure. The flow uses two cores, and a lock in
`build/openroad/` keeps a second run from starting. Every run empties that folder first.

## Flow settings

| setting | value | reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog, read as in `flow/synth.tcl` |
| `SLOW_LIB_FILES`, `FAST_LIB_FILES`, `TYP_LIB_FILES` | the kit's Liberty under `$PDK_ROOT` | the platform holds an older copy |
| `CORNERS` | slow fast | the stock flow repairs one corner otherwise |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold repair aims above zero |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | the kit's fanout limit of 8 binds the tree too |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `post_cts.tcl` | port budgets are read again once the tree exists |
| `MAKE_TRACKS`, `FASTROUTE_TCL` | 0.48 um by 0.42 um tracks, adjustment 0.3 | the platform's tracks miss the cells' grid |
| `FILL_CELLS` | fill_1, fill_2 | decap cells put Metal1 over wires routed before the fill |

The port budgets count from the mean clock arrival at the registers (`at_mean_arrival` of the sign-off tool's SDC
helper). Before the tree they are plain `-clock clk` budgets. `post_cts.tcl` sets `::clock_tree_built`, reads the SDC
again, so that every budget gets a `-reference_pin`, and then repairs setup and hold at both corners.

## Final figures

Run of 2026-12-25, 06:21 UTC, `python3 flow/openroad/run.py` from the project root, 1 min 35 s wall time:

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| slow, 1.08 V, 125 C | 6.460 | 0.317 |
| fast, 1.32 V, -40 C | 8.402 | 0.104 |

The worst setup path runs from `cmp`, whose budget counts from the falling edge, to `dac[9]` at the slow corner. The
worst hold path is a register to an output port (`valid`) at the fast corner, held just above the 0.1 ns margin by the
repair. The detailed router ended with 0 violations, and the check of the filled layout found none either. The flow's
own report, with both corners in one session, gave 6.461 ns and 0.103 ns.

## Problems found and fixed

The scripts had not been run end to end before. Their first run finished without an error and printed 6.691 ns, 0.108 ns
and 0 violations, but a review of its logs showed these gaps.

- Yosys read the RTL with its built-in Verilog frontend, because the configuration did not select slang. It now uses
  `read_slang`, as the project's own synthesis does.
- The platform's Liberty files are revision 0.1.3 of the kit's, which is at 0.1.4 with other pin capacitance ranges. The
  flow repaired against the old copy while `run.py` timed the kit's. The configuration now points all three corners
  at the kit. With both changes the worst setup slack fell from 6.691 ns to 6.460 ns and the hold slack from 0.108 ns
  to 0.103 ns, and the netlist grew from 288 to 291 cells.
- `slack.tcl` read the SPEF only ahead of the SDC. As the sign-off tool's timing help (`signoff help timing`) warns, a
  load set once the timer has asked for an arrival is missed until the SPEF is read again. It is now read again after
  the SDC, as sign-off does, and gated clock checks are switched on as there. The figures did not move on this layout.
- The violation count came from the router's report alone, which is written before the fillers go in. `drc.tcl` now
  runs `check_drc` on `6_final.odb`, and that count is printed. The router's report must agree with the count in its
  own log, and the final check must not find fewer. To confirm that the check finds real faults, one cell of the
  final layout was moved by two sites in a scratch session, and it reported 8 markers (shorts and spacing).
- The DRC parser counted only `violation type:` lines, so a report in another format read as zero. It now fails on
  any line that is not part of a marker. A design without a timed path gives a slack of about 1e39 ns from OpenSTA,
  which passed as a number and now fails. The flow had no time-out. It now gets 20 minutes and each timing or DRC
  session 5 minutes, after which the whole process group is killed.

The settings from the sign-off tool's guide to closing a stock flow were confirmed here. With the platform's own tracks
and a layer adjustment of 0.05, the same flow took 141 s instead of 52 s, of which global and detailed routing took
134 s instead of 43 s.

## Comparator clock

`cmp_clk` comes from the kit's clock gate `sg13g2_lgcp_1` (see the controller's design note, section Comparator clock
gate), and the SDC makes it a generated clock on its output port, from which the `cmp` budget counts. Run of
2026-12-25, 22:19 UTC, `signoff sim signoff/saftemp.toml flow -j 1`, 1 min 43 s wall time:

| corner | setup slack (ns) | hold slack (ns) | gate enable setup, hold (ns) | `cmp_clk` at its port after the falling edge (ns) |
|---|---|---|---|---|
| slow, 1.08 V, 125 C | 6.361 | 0.321 | 49.06, 50.41 | 0.59 to 0.67 |
| fast, 1.32 V, -40 C | 8.359 | 0.105 | 49.49, 50.14 | 0.25 to 0.29 |

The worst setup path still runs from `cmp` to a `dac` register (`dac[8]` now), with 6.361 ns against the 6.889 ns of
the last sign-off run. About 0.1 ns of the difference is the budget's new start: `cmp_clk` reaches its port 0.59 to
0.67 ns after the falling edge at the slow corner, and the mean clock arrival at the registers, from which the budget
counted before, is 0.54 ns in this layout. The rest was not traced. The worst hold path is the register `ln` to its port at the fast corner. Routing ended with 0
violations. The tree builder gave the gate's clock a branch of its own (`clkbuf_1_0__f_clk` to the `sg13g2_nor2b_1`
ahead of the gate) and left the one-sink nets behind it alone (CTS-0041, CTS-0105).

`check_setup` lists `cmp_clk` as an output without an output delay and as an unconstrained endpoint. That port is the
source of the generated clock, and an output delay on it would time nothing.
