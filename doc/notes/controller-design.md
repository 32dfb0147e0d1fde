# SAR controller

The controller (`rtl/sar_ctrl.sv`) runs both conversions of a pair, makes the SAR search and hands the codes to the
host. A free-running 5-bit count splits the pair into 32 cycles of the 10 MHz clock: VPTAT is converted in counts 0 to
15 (`sel` = 1) and VBE in counts 16 to 31 (`sel` = 0). The RTL is simulated in Icarus around a model of the analog
part, and Yosys maps it to the kit's standard cells. That netlist, not the RTL, runs on transistors in the
whole-sensor bench, so its supply current is counted and no ideal bridge sits between the logic and the switches.

## Ports

| port | dir | description |
|---|---|---|
| clk | in | 10 MHz clock |
| rst_n | in | asynchronous reset, active low |
| cmp | in | comparator answer, 1 when the trial code is too high (VIN below the trial's DAC voltage) |
| sel | out | input mux, 1 for VPTAT and 0 for VBE |
| track | out | bottom plates on VIN |
| top_sample | out | DAC top plate shorted to VCM, VCM divider stiff |
| boost | out | VCM held hard while the bottom plates take the preset |
| ln | out | low-noise mode of the comparator |
| cmp_clk | out | comparator clock, high while the comparator evaluates |
| dac[9:0] | out | trial code on the bottom plates |
| dout[9:0] | out | last code |
| ch | out | channel of dout, 1 for VPTAT and 0 for VBE |
| valid | out | high for one cycle when dout takes a new code, once the warm-up is over |

In the SPICE netlist the ports are, in this order: `CLK RST_N CMP SEL TRACK TOP_SAMPLE BOOST LN CMP_CLK DAC0 ... DAC9
DOUT0 ... DOUT9 CH VALID VDD VSS`.

## Sequence of a conversion

The cycle is the low four bits of the count. The first rising edge after `rst_n` rises starts cycle 0 of a VPTAT
conversion.

| edge | what happens |
|---|---|
| rising, cycle 0 | `sel` takes the channel, `dac` takes the preset, `top_sample` and `boost` rise, the previous code leaves on `dout` |
| falling, cycle 0 | `boost` falls, `track` rises |
| falling, cycle 4 | `top_sample` falls (the sampling instant) |
| rising, cycle 5 | `track` falls, `dac` takes the first trial (512), the comparator enable rises |
| falling, cycles 5 to 15 | `cmp_clk` rises and the comparator evaluates |
| rising, cycles 6 to 15 and the next 0 | `cmp_clk` falls, `cmp` is read and `dac` takes the next trial |
| rising, cycle 10 | `ln` rises (it falls at the next cycle 0) |

`cmp_clk` is `~clk & cmp_en`, where the enable is registered on the rising edge, and comes from the kit's integrated
clock gate (see Comparator clock gate below). `ln` also moves on rising edges, so it only changes while the comparator
is in reset.

## Comparator clock gate

`cmp_clk` leaves the kit's latch-based clock gate `sg13g2_lgcp_1`, instance `cmp_gate` in the RTL, with `cmp_en` on its
`GATE` and the inverted clock on its `CLK`. The gate's latch is open while its `CLK` is low, that is while `clk` is
high, and `cmp_en` moves just after the rising edge, inside that window. The falling edge of `clk` closes the latch and
raises `GCLK` when the enable is set, so the gate passes the whole low half in cycles 5 to 15, as the plain gate did.
Because the cell's Liberty marks it `clock_gating_integrated_cell`, OpenSTA checks `cmp_en` against the rising edge of
the gate's clock, the falling edge of `clk`: setup 49.1 ns and hold 50.4 ns at the slow corner in the routed layout.
Before, the gate was an `sg13g2_nor2b_1` that OpenSTA did not check, and only the tree's branch timing kept it free of
glitches.

The latch has no reset, and it comes up unknown. Reset therefore holds the gate's clock low: the gate's `CLK` is `~clk &
rst_n` (one `sg13g2_nor2b_1`), so `cmp_clk` falls as soon as `rst_n` does, and the open latch takes the cleared enable.
A release of `rst_n` in the low half raises the gate's clock while the enable is 0, which gives no pulse. The note Clock
gate without a reset tells why.

Synthesis keeps the instance as it is; `flow/synth.tcl` asserts that exactly one `sg13g2_lgcp_1` comes through. The
Icarus benches compile the kit's Verilog models with the RTL for it (`-gno-specify`), and the whole-sensor logic image
already has them.

In `flow/openroad/sar_ctrl.sdc`, `cmp_clk` is a generated clock on its output port (`-edges {2 3 4}` of `clk`, so it
rises at the falling edge), as a clock forwarded to the comparator. The comparator's answer `cmp` counts from the rising
edge of `cmp_clk` at that port, 0.59 to 0.67 ns after the falling edge of `clk` at the slow corner and 0.25 to 0.29 ns
at the fast one: through the tree, the clock gate and the port buffer. OpenSTA's `check_setup` still lists the port as
an output with no output delay and as an unconstrained endpoint. An output delay on it would time nothing, because a
clock that reaches a port is no data path (on the Yosys netlist `report_checks -to` found no path to it), and sign-off's
own check of unconstrained endpoints leaves clock sources out.

The half-cycle outputs come from three registers: `window` (rising edge, high in cycles 0 to 4), `window_late` (the same
window half a cycle later, falling edge) and `sampled` (falling edge of cycle 4 to falling edge of cycle 5). Then
`boost = window & ~window_late`, `track = window & window_late` and `top_sample = window & ~sampled`. In each gate only one
input moves at a time, so none of them can glitch.

## Search

Five fast decisions (cycles 5 to 9) find the 32-code segment s as a binary search of bits 9 to 5. Six low-noise
decisions (cycles 10 to 15) then search the 64-code window from base = clamp(32 s - 16, 0, 960): with an offset o that
starts at 0, the trial for j = 5 down to 0 is base + (o | 1 << j), and the bit is kept when `cmp` = 0. The code is
base + o. A fast decision that is wrong by up to 16 LSB is corrected, because every kept trial T still satisfies
VIN >= T - 16 and every dropped one VIN < T + 16.

The split was six fast and five low-noise decisions over a 32-code window until the comparator was drawn. On the
extracted comparator the fast threshold of one of 20 mismatch samples at slow_hot lay 3.8 mV from its low-noise one,
against the 4.0 mV that an 8 LSB window leaves after kickback and fast noise (see the note on the comparator's mode
thresholds). One more low-noise decision doubles the repair for the same eleven decisions.

In the RTL this is written as a walk. Each decision moves the trial up by the next step when the bit is kept and down
otherwise, with the steps 256, 128, 64, 32, 16, 16, 8, 4, 2, 1. The move after the last fast decision is taken from s
directly, so the clamp of the window applies (first low-noise trial 32 for s = 0 and 992 for s = 31). After the last
decision the code is the trial, or the trial minus 1 when `cmp` = 1. One adder and subtractor serves every step. For
VIN at 289.5 LSB with no error the walk reads:

| cycle | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | code |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trial | 512 | 256 | 384 | 320 | 288 | 304 | 288 | 296 | 292 | 290 | 289 | |
| cmp | 1 | 0 | 1 | 1 | 0 | 1 | 0 | 1 | 1 | 1 | 0 | 289 |

Here s = 9, base = 272 and o = 17.

## Presets, dout and valid

The channels alternate, so when a conversion ends `dout` still holds the other channel's last code, which is the preset
of the next conversion. `dout` therefore doubles as the preset store. Only the first VBE conversion after reset has no
code of its own yet and starts from 512, as the first VPTAT conversion does.

`dout` and `ch` take every new code and hold it until the next one. `valid` is high for one cycle with each new code
once eight pairs (16 conversions, 25.6 us) have passed since reset. The PTAT core may need up to 20 us to settle and the
first presets start from mid-scale. The codes of the warm-up still appear on `dout`, so a short transistor bench can read
them.

## Registers

| register | bits | reset | edge | purpose |
|---|---|---|---|---|
| count | 5 | 31 | rising | pair count, so the first edge starts cycle 0 |
| cmp_en | 1 | 0 | rising | comparator enable, cycles 5 to 15 |
| ln | 1 | 0 | rising | low-noise mode, cycles 10 to 15 |
| window | 1 | 0 | rising | cycles 0 to 4 |
| window_late | 1 | 0 | falling | cycles 0 to 4, half a cycle later |
| sampled | 1 | 0 | falling | falling edge of cycle 4 to falling edge of cycle 5 |
| dac | 10 | 512 | rising | trial code and preset |
| dout | 10 | 0 | rising | last code and next preset |
| ch | 1 | 0 | rising | channel of dout |
| valid | 1 | 0 | rising | new code after the warm-up |
| warmup | 4 | 0 | rising | pairs since reset, up to 8 |

Every register has the asynchronous reset. The kit's only flip-flops with a set are scan cells, so the registers that
reset to 1 are mapped to reset flip-flops with inverters around them.

## Netlist for the transistor benches

`make rtl-netlist` runs `flow/synth.tcl` in Yosys (typical Liberty, `dfflibmap` and `abc`, with scan, latch, clock-gate,
tristate and delay cells excluded from the mapping, which leaves the RTL's own clock gate alone) and
`flow/netlist_to_spice.py`, which writes `build/rtl/sar_ctrl.spice` in the kit's pin order with the supplies on `VDD`
and `VSS`. Every output has an `sg13g2_buf_2` and every input an `sg13g2_buf_8`,
because the outputs drive switch drivers and the clock and reset fan out to all 36 registers. The design needs no tie
cell. A bench includes the kit's `sg13g2_stdcell.spice` itself.

| cells | count |
|---|---|
| sg13g2_dfrbpq_1 | 36 |
| sg13g2_lgcp_1 (comparator clock gate) | 1 |
| port buffers (buf_2, buf_8) | 31 |
| logic | 178 |
| total | 246 cells, 2380 transistors |

## Verification

| bench | command | result |
|---|---|---|
| self-checking bench around the model (`tests/logic/sar_ctrl_tb.sv`) | `make logic` | failures = 0 (26.7 million checks over about 33,200 conversions) |
| reset test (`tests/logic/sar_ctrl_reset_tb.sv`) | `make logic` | unknown_outputs = 0 |
| both benches on the Yosys netlist with the kit's cell models | `make logic-gates` | failures = 0, unknown_outputs = 0 |
| netlist converter | `pytest tests/test_flow_netlist.py` | passes |

The model is an ideal 10-bit DAC against the 1.0 V reference and a comparator that holds VIN from the falling edge of
`top_sample` and can add an error to fast decisions. The bench compares each trial with the search written as above,
and each code with floor(1024 VIN / VREF). Inputs are random, then swept in 0.05 LSB steps across the segment
boundaries at 32, 64, 256, 480, 512, 544, 768, 960 and 992 and near both ends of the range, each with no error,
+16 LSB, -16 LSB and random errors up to 16 LSB on every fast decision. Errors up to 40 LSB are also run, where only the
reference search is checked. It also checks the level of every output in every half cycle, that outputs move only at clock edges,
`ln` only while `cmp_clk` is low, `cmp_clk` rising only at a falling edge of cycles 5 to 15 and falling only at a
rising edge, `valid` and `ch` around the warm-up, the preset at cycle 0, and the reset values after
an asynchronous reset in the middle of a conversion. The reset test starts from power-up and from states poisoned with
an unknown `cmp`, asserts and releases `rst_n` at random times, and counts outputs that are x or z afterwards. Both
benches run in about 70 s.

`tests/logic/sar_ctrl_tran.sp` runs the netlist on the kit's transistors (tt, 1.2 V, 27 degC) for the first two
conversions and prints the levels of every half cycle, which match the sequence above. It is run from the project root
with `ngspice -b tests/logic/sar_ctrl_tran.sp` after `make rtl-netlist`. The figures below are from the netlist before
the clock gate, except the clock to `cmp_clk`. In the session that added the gate, the deck stopped with a timestep too
small in the second conversion, with the netlist before the gate as with the new one (see the note Transistor replay
stopped with the clock gate in the netlist). The first conversion ran through and matched the sequence. The deck
measured `ln` from the rising edge that starts cycle 11, but `ln` rises at the one that starts cycle 10, which it now
measures from.

| figure (sar_ctrl_tran.sp, tt) | value |
|---|---|
| clock to `sel`, `boost`, `track`, `top_sample`, `ln` | 0.35 to 0.47 ns |
| clock to `cmp_clk`, through the clock gate | 0.30 (fall) to 0.35 ns (rise); 0.22 to 0.24 ns through the NOR gate before |
| supply current, two conversions, each output loaded by an sg13g2_inv_1 | 13.3 uA (16 uW) |
| run time, TMAX 10 ns | 6 min 46 s for 3.6 us |

## OpenROAD flow

`python3 flow/openroad/run.py` takes the RTL through the stock ihp-sg13g2 flow of OpenROAD-flow-scripts (configuration
in `flow/openroad/`, run folder `build/openroad/`) with a 100 ns clock. The flow repairs the slow and fast corners
together. The script then times the routed design with its extracted parasitics at each Liberty corner in a session of
its own, with 5% early and late derates, and prints the worst of the two.

| figure (flow/openroad/run.py) | value |
|---|---|
| setup_slack_ns | 6.361 (slow corner, `cmp` to `dac[8]`) |
| hold_slack_ns | 0.105 (fast corner, `ln` to its port) |
| route_violations | 0 |
| run time | 1 min 43 s on two cores |

The SDC lets `cmp` arrive up to 40 ns after `cmp_clk` rises at its port. The worst setup path then leaves 6.4 ns, so
the comparator's answer must be settled about 3 ns before the next rising edge at the slow corner. The clock gate's
enable checks leave 49 to 50 ns at both corners (see the note Controller through the OpenROAD flow).
