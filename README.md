# saftemp

saftemp is a BJT hotspot temperature sensor for IHP SG13G2, placed beside processor cores and run from the 1.2 V core
rail (1.08 to 1.32 V). A PTAT core biases a third npn13G2 and a scaled PTAT resistor, and a 10-bit SAR converts the
two voltages in turn against the 1.0 V bench reference. The host forms mu = a D_PTAT / (D_VBE + a D_PTAT) with the
same weight a = 0.87 for every part, which does not depend on the reference, and maps it to temperature with a
two-point trim. The weight is the value that gives the model's smallest error after trim at tt and 1.2 V on the
recorded typical front end (design note Model: the readout weight). The SAR's comparator is a dual-mode StrongARM latch: its
early decisions run in fast mode, and its last ones in low-noise mode with cap_cmim switched onto the integration
nodes.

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

The figures below come from the CI run of 2026-12-27 on commit f6980e0 (`.ci/run` in a fresh clone with an empty
HOME, SIGNOFF PASS on both configurations). They are ngspice simulations with the kit's corner models and estimated
wire loads: the comparator is its extracted layout, and every other block is its schematic. Each row is the worst
over the corners tt, slow_hot, slow_cold, fast_cold and fast_hot unless a corner is named. The
[datasheet](doc/datasheet.rst) lists every row of the sign-off configurations with its corner, netlist and run.

| row | limit | result | where | source |
|---|---|---|---|---|
| front-end reading shift over 1.08 to 1.32 V at 27 degC | 1.0 degC | 0.046 degC | fast_cold | schematic |
| PTAT-core loop phase margin | 55 deg | 66.0 deg | fast_cold | schematic |
| PTAT current 20 us after a supply ramp | 1 % | 0.043 % | slow_hot | schematic |
| low-noise comparator noise (estimate) | 150 uVrms | 133.2 uVrms | fast_hot | extracted, estimate |
| low-noise decision, 10 uV input | 50 ns | 27.6 ns | slow_hot | extracted |
| fast decision, 1 mV input | 3.0 ns | 2.19 ns | slow_hot | extracted |
| whole sensor, code error of both codes of the last pair | 2 LSB | 1 LSB (D_PTAT 709 against 708, D_VBE 606 against 605) | slow_hot (also 1 at tt and slow_cold) | schematic, extracted comparator |
| whole sensor at typical | 2 LSB | 1 LSB (D_PTAT 528 against 528, D_VBE 721 against 720) | tt | schematic, extracted comparator |
| whole sensor, average power | 100 uW | 87.0 uW (analog 70.3, controller 16.7) | tt | schematic, extracted comparator |
| charge held by the array at the last decision against the source (our own row) | 0.25 LSB | 0.18 LSB | slow_hot | schematic, extracted comparator |
| hold drift of TOP - VCM at 1.08 and 1.32 V (our own row) | 0.5 mV | 0.20 mV | fast_hot, 1.32 V | schematic, extracted comparator |
| VIN against the source at the sampling instant, 1.08 and 1.32 V (our own row) | 0.25 LSB | 0.20 LSB | fast_hot, 1.32 V | schematic, extracted comparator |
| fast against low-noise threshold on 20 mismatch samples (our own row) | 4.0 mV | 3.80 mV | slow_hot | extracted |
| controller replay on transistors against the logic (our own row) | 0 | 0 | tt | schematic |
| controller testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL | Icarus |
| controller through OpenROAD: setup and hold slack, routing violations | 0 ns, 0 ns, 0 | 6.361 ns, 0.105 ns, 0 | slow and fast Liberty | layout of the standard cells |
| temperature error after two-point trim, -40 to 125 degC, 1.08 to 1.32 V, one pair a reading | 3.0 degC | 1.80 degC (stretch goal 1.5 met at tt and the slow corners) | fast_cold | model |
| the same on 20 mismatch samples | 3.0 degC | 1.66 degC | tt, sample 17 | model |
| the same on 10 mismatch samples at each hot corner (our own row) | 3.0 degC | 2.55 degC (1.59 at slow_hot) | fast_hot, sample 3 | model |
| model codes against the whole sensor's | 2 LSB | 1 LSB | tt and slow_hot | model against schematic, extracted comparator |

Beside the rows, the front end draws 39.3 uA at tt, and the analog part draws 107 uW at fast_hot, where the power
row is not judged. As the array samples them, VPTAT carries 254 to 298 uVrms of the front end's own noise at -40
degC and 338 to 375 uVrms at 125 degC over the corners and samples, and VBE 99 to 195 uVrms (model deck, schematic).
The low-noise stretch goal of 80 uVrms is met only at slow_cold (66.0 uVrms). In the sensor run at fast_hot TOP -
VCM moved 0.43 mV from the sampling instant to the last decision, and VALID stayed low over both pairs, which fall
in the warm-up. `make crossings` met every row at four more corners at their own supplies, among them ff at 1.08 V
and tt at 125 degC, and missed the sampled charge of our own row by 0.014 LSB at ff MOS, wcs passives, 27 degC and
1.08 V, where the sign-off does not judge it (run of 2026-12-27 on f6980e0, schematic with the extracted comparator,
see the document Crossings of the ranges). Everything not yet met or not yet built is listed in `signoff/pending`.

The temperature error comes from the Python model in `model/`. At each corner and mismatch sample its bench sweeps
the front end's schematic from -40 to 125 degC at 1.08, 1.2 and 1.32 V, measures the array's ten bit weights, bisects
the extracted comparator's threshold in each mode, and takes the noise that the front end puts on each channel as the
array samples it from a .noise at -40 and 125 degC. At the corners it also takes the noise estimates of both
comparator modes and runs a whole-sensor pair of its own to compare codes. The model then repeats the controller's
search decision by decision, draws the front end's noise on every conversion, trims at -40 and 125 degC and reads
every 0.1 degC, one pair a reading. Its largest shares are the curvature (up to 1.06 degC at the fast corners), the
supply (up to 1.04 degC) and the front end's noise (up to 0.52 degC at three sigma), with the weight taking the
curvature at tt from 1.30 to 0.21 degC. The document Error budget gives each source and the reason for five fast and
six low-noise decisions.

## Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with d_cosim and Icarus Verilog's libvvp, Yosys,
Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout with its Python module, and `signoff`, the sign-off
tool that judges every row. Only a `signoff run` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the list of open items, `signoff/pending`.

```
make run      # the whole sensor at typical: both codes, mu, power and the sampled voltages
make check    # unit tests, then signoff run on each configuration in signoff/
```

Both commands set themselves up on first use: they install the Python packages of `requirements.txt` into
`build/venv` and build the netlists and the comparator's layout from source. `.ci/run` also checks for the system's
tools, runs `make check`, and prints the open items, the time of each bench and that of the fault batch. `make crossings`
runs each block's shortest bench, the sampling bench and the whole sensor where process, passives, supply and
temperature cross, outside CI. `make plots` draws the datasheet's plot of the comparator's decision time from a
sweep of its own, also outside CI. After a `signoff run`, `make error-budget` and `make model-records` print the
model's error budget and its longer records (code linearity, error against temperature at each supply) from the block
figures that the model bench saved, and `make model-plots` draws its two plots.

In the whole-sensor bench the controller runs as its gate-level netlist in Icarus through ngspice's d_cosim, with
its port cells on transistors, and at tt its transistor netlist replays the first pair alone for its power and for a
cycle-by-cycle comparison with the logic. The bench took 9.1 minutes of one core at slow_hot alone and 14.8 at tt
with the replay (`make run`), and in the CI run of f6980e0, with ten benches on eight cores, 13.9 to 14.7 minutes a
corner and 21.7 at tt with the replay, which is over its budget of 10. The model bench took 17.3 to 18.7 minutes a
corner in that run, and takes 12.6 at slow_cold alone now that its whole-sensor pair runs beside its block decks,
over its budget of 8 because that run covers both pairs, and a mismatch sample 31 s on up to four threads alone (1.8
minutes of CPU). That CI run's `make check` took 37 minutes against 30. All three are listed in the open items.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, and the top level `saftemp.spice`; `cdac.spice` is typed out by `cdac.py` |
| `rtl/` | the SAR controller in SystemVerilog |
| `flow/` | synthesis of the controller to the kit's standard cells, its conversion to SPICE, and its OpenROAD flow |
| `benches/` | ngspice testbenches and the scripts that measure their figures |
| `layout/` | the comparator's layout generator, its picture, and our own layout rule measurements |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `model/` | the Python model, its bench and decks, and the scripts of its error budget and records |
| `tests/` | unit tests of the measurement scripts, generators and model, the controller's testbench, planted faults |
| `doc/` | the datasheet, the error budget, the model's records, the design review, and notes on design failures |
