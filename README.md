# saftemp

saftemp is a BJT hotspot temperature sensor for IHP SG13G2, placed beside processor cores and run from the 1.2 V core
rail (1.08 to 1.32 V). A PTAT core biases a third npn13G2 and a scaled PTAT resistor, and a 10-bit SAR converts the
two voltages in turn against the 1.0 V bench reference. The host forms mu = D_PTAT / (D_PTAT + D_VBE), which does not
depend on the reference, and maps it to temperature with a two-point trim. The SAR's comparator is a dual-mode
StrongARM latch: its early decisions run in fast mode, and its last ones in low-noise mode with cap_cmim switched onto
the integration nodes.

```
 VDD ──┬──────────────┬─────────────────────────────────────┐            VREF (1.0 V)
       │              │                                     │               │
   startup ──gp──► ptat_core ◄──► ptat_amp                  │     vcm_ref ──vcm──────┐
                      │ gp                                  │      ▲ top_sample, boost│
                  ptat_out ──vptat──┐                       │               │        │
                      └──────vbe────┴─► input_mux ──vin──► cdac ──top──► comparator ◄─┘
                                           ▲ sel            ▲ track, dac[9:0]  │ cmp_clk, ln
                                           └──────────── sar_ctrl ◄──── cmp ───┘
                                                            │ CLK, RST_N
                                                       DOUT[9:0], CH, VALID
```

## Results

The figures below are schematic simulations in ngspice with the kit's corner models and estimated wire loads, from
before the comparator was drawn; its extracted figures are in the note on the comparator layout. They come from one `signoff run` of `signoff/saftemp.toml` without its sensor bench on
2026-12-25 (front end, comparator, controller) and from `signoff sim signoff/saftemp.toml sensor --corner tt` on the
same day (whole sensor). Each row is the worst over the corners tt, slow_hot, slow_cold and fast_cold unless a corner
is named.

| row | limit | result | where | source |
|---|---|---|---|---|
| front-end reading shift over 1.08 to 1.32 V at 27 degC | 1.0 degC | 0.20 degC | slow_hot | schematic |
| PTAT-core loop phase margin | 55 deg | 69.1 deg | fast_cold | schematic |
| PTAT current 20 us after a supply ramp | 1 % | 4e-6 % | slow_hot | schematic |
| low-noise comparator noise (estimate) | 150 uVrms | 108 uVrms | slow_hot | schematic, estimate |
| low-noise decision, 10 uV input | 50 ns | 24.9 ns | slow_hot | schematic |
| fast decision, 1 mV input | 3.0 ns | 1.22 ns | slow_hot | schematic |
| whole sensor, code error of both codes of the last pair | 2 LSB | 1 LSB (D_PTAT 530 against 529, D_VBE 720 against 720) | tt | schematic |
| whole sensor, average power | 100 uW | 60.3 uW | tt | schematic |
| controller testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL | Icarus |
| controller through OpenROAD: setup and hold slack, routing violations | 0 ns, 0 ns, 0 | 6.46 ns, 0.103 ns, 0 | slow and fast Liberty | layout of the standard cells |
| temperature error after two-point trim | 3.0 degC | not built | | model |
| model against transistors | 2 LSB | not built | | model |

Beside the rows, the loop bench keeps 295 mV across the amplifier's input pair at slow_cold with 66 to 70 dB of loop
gain, and the front end draws 22.1 uA at tt. The low-noise stretch goal of 80 uVrms is missed at tt (93 uVrms),
slow_hot (108 uVrms) and fast_cold (82 uVrms). In the sensor run VCM sat 4.2 mV below 0.6 V at the sampling
instants and moved 1.3 mV up to the last decision, VIN was within 0.43 LSB of the front-end node at each sampling
instant, and VALID stayed low over both pairs, which fall in the warm-up. In the CI run of the same bench at slow_hot the code error was 4 LSB (D_PTAT 652 against
656), and ngspice stopped the slow_cold and fast_cold runs. Everything not yet met or not yet built is listed in `signoff/pending`.

## Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Yosys, Icarus Verilog and `signoff`, the sign-off
tool that judges every row. Only a `signoff run` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the list of open items, `signoff/pending`.

```
make run      # the whole sensor at typical: both codes, mu and the sampled voltages
make check    # unit tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Python packages into `build/venv`, builds the netlists from source, runs `make check` and
prints the open items and the time of each bench.

The whole-sensor bench is slow. It simulates two pairs (6.65 us) with the controller's 2342 transistors and a time
step held to 0.2 ns, because ngspice stops with "timestep too small" at larger steps, and it took 34
minutes of one core at tt. That is three times the 10 minutes it should take. `signoff run` runs its four corners
side by side, so CI takes about 40 minutes on a machine with eight cores.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and the top level `saftemp.spice`; `cdac.spice` is typed out by `cdac.py` |
| `rtl/` | the SAR controller in SystemVerilog |
| `flow/` | synthesis of the controller to the kit's standard cells, its conversion to SPICE, and its OpenROAD flow |
| `benches/` | ngspice testbenches and the scripts that measure their figures |
| `layout/` | the comparator's layout generator, its picture, and our own layout rule measurements |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | unit tests of the measurement scripts and generators, and the controller's testbench |
| `doc/` | the design review, notes on design failures, and the datasheet |
