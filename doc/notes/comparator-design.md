# SAR comparator

The comparator is a StrongARM latch with two integration modes. In fast mode the integration nodes P and Q carry
only their parasitics. In low-noise mode a 340 fF cap_cmim sits on each of them, so the input pair has to draw about
fifteen times more charge before the latch fires, and the noise drops by the square root of that. The SAR makes its first
five decisions fast and its last six low-noise (see the note on the controller, Search).

## Circuit

The subcircuit is `comparator` in `circuits/comparator.spice`, with 35 MOS devices and two cap_cmim.

| port | dir | description |
|---|---|---|
| INP | in | DAC top plate (TOP) |
| INN | in | VCM |
| CLK | in | CMP_CLK, high to evaluate, low to reset |
| LN | in | 1 for low-noise mode, 0 for fast mode; changes only while CLK is low |
| OUTP | out | 1 when INP > INN at the last decision, held through the reset |
| OUTN | out | complement of OUTP |
| VDD, VSS | supply | 1.08 to 1.32 V |

The input pair is 4/1 um a side, drawn as two 2 um fingers each so that the layout can be a common centroid. When
CLK rises the reset PMOS devices release P, Q and the latch outputs XP and XQ, and the pair discharges P and Q. Once P
or Q has fallen by the threshold of the latch NMOS above it, the cross-coupled pairs regenerate. The output inverters
then set or reset a NOR SR latch, which keeps the decision while CLK is low. OUTP goes high when XP falls, that is when
INP > INN.

Each mode capacitor has its top plate on P (or Q). An NMOS switch with its gate on LN takes the lower plate to VSS, so
in low-noise mode the capacitor resets to VDD with P and loads P over the whole integration. In fast mode the switch
is off and two series PMOS devices (gates LN and CLK) precharge the lower plate to VDD during the reset. The plate then
floats during the evaluation and follows P down, so P sees only the few fF of the lower plate in series with 340 fF.
Without the precharge the lower plate is left at VSS by the last low-noise decision, and the next fast decision pulls
it below VSS until the switch conducts (saftemp design review, R2). We checked this by removing the two CLK-gated
precharge devices from a copy of the netlist: the first fast decision after a low-noise one then took 3.84 ns at
slow_hot against 1.22 ns with them, and the lower plate sat at 1 mV instead of VDD at the end of the reset.

The tail is split. A weak device (0.5/0.5 um) runs in both modes, and a strong one (4/0.13 um) in series with a switch
driven by the inverted LN runs in fast mode only. The weak tail stretches the low-noise integration to about 9 ns at
tt, which lowers the noise because the pair then runs in moderate inversion with a longer window. With the strong
tail in both modes, an exploratory run at tt gave a 3 ns integration and about 110 uVrms from .noise.

## Testbenches

Both benches drive the comparator as the SAR does. CLK and LN come through sg13g2_inv_1 cells, OUTP and OUTN each
drive the D input of an sg13g2_dfrbp_1 clocked by the system clock, and the supply goes through 2 Ohm. Each input is
sampled onto a 2.2 pF cap_cmim through a transmission gate that opens 10 ns before the first decision. The INP
capacitor has its lower plate on a driven node, and the input of each decision is applied by moving that node. The INN
capacitor is the VCM reservoir. Both capacitors return through 50 Ohm, because the kickback of the pair is about 8 fC
(fast) and 5 fC (low-noise) a side and any difference between the two return paths turns it into an offset (see the note on kickback in the comparator bench). The benches measure the actual differential input 1 ns before each clock edge and
print nothing if it is more than 10% off the intended one.

`comparator_fast` makes a low-noise decision, drops LN in the reset, and makes a fast decision at +1 mV. It repeats
this for -1 mV, so that both measured decisions are the first fast ones after a low-noise decision and both flip the
outputs. A second fast decision follows the first, so that the cycle in which the energy is taken holds no mode
change. `comparator_ln` makes a fast decision, raises LN in the reset, and makes low-noise decisions at +10 uV and
-10 uV. The delay runs from CLK at 50% to the later of OUTP and OUTN at 50%, and the worse polarity is printed. A
decision counts only if OUTP is right 45 ns after the edge, is still right at the end of the reset, and has been taken
by the flip-flop. Otherwise no delay, Qint or noise is printed. The transient step is capped at 20 ps, and a run at
5 ps moved the fast delay at tt by less than 0.5%.

Qint is the charge that the four input devices draw between the clock edge and the moment P or Q has fallen by the
threshold of the latch NMOS above it, taken from the transient. An extracted netlist renumbers the devices, so the
benches read both from copies of the pair and of the latch NMOS that followers hold at the voltages of INP, INN, P, Q,
TAIL, XP and XQ. On the schematic the copies gave the same Qint, delay and window as the devices themselves. The noise is an estimate, because ngspice has no
periodic noise analysis and its devices are silent in a transient. We print two estimates and take the larger:

- `noise_charge_uvrms` is 2 n UT sqrt(q/Qint), with n the slope factor of a replica pair in weak inversion at the
  integration bias. This is the weak-inversion formula, so it reads low when the pair runs in moderate inversion.
- `noise_density_uvrms` is the input noise of a replica pair from `.noise` at the integration bias (mean tail, drain
  and gate voltages over the window), integrated from 1 kHz to 1/(2 Tint). Below 1 kHz flicker noise drifts like an
  offset. The replica copies the size of the comparator's pair.

Both benches also print the mode-capacitor plates at the end of the reset that changed LN (`plate_top_v`,
`plate_top_sag_mv` as VDD minus the top plate, and `plate_bottom_v`), and the energy of one decision with the reset
that follows it, from the comparator's own supply.

## Results

Schematic with its former wire estimates (3 fF on P and Q, 4 fF on BP and BQ, 1 fF on XP and XQ), from `signoff sim`
of each bench at each corner. Delays are for 1 mV (fast) and 10 uV (low-noise). The drawn comparator and its
extracted figures are described in the note on the comparator layout.

| corner | fast delay (ns) | fast Qint (fC) | fast energy (pJ) | LN delay (ns) | LN Qint (fC) | LN Tint (ns) | LN energy (pJ) | noise, charge / .noise (uVrms) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.77 | 23.5 | 0.134 | 15.1 | 367 | 8.8 | 1.10 | 41 / 93 |
| slow_hot | 1.22 | 23.7 | 0.114 | 24.9 | 402 | 15.6 | 0.97 | 53 / 108 |
| slow_cold | 1.32 | 23.9 | 0.099 | 23.2 | 442 | 13.2 | 0.96 | 29 / 66 |
| fast_cold | 0.51 | 22.9 | 0.161 | 9.3 | 318 | 5.1 | 1.22 | 35 / 82 |

The top plate ends every mode change within 0.03 mV of VDD, and the lower plate is within 0.3 mV of VDD after LN
falls and within 0.5 uV of VSS after LN rises. When LN rises the switch pulls P down to about 0.4 V, and the reset
devices bring it back within 1 mV in about 6 ns at slow_hot. When LN falls the precharge takes about 30 ns at slow_hot
to bring the lower plate within 10 mV of VDD, and P rides up to 40 mV above VDD meanwhile. A fast decision only needs
the plate within about one threshold of VDD, so that it stays above VSS minus a threshold when P falls, and it gets
there about 10 ns after LN falls. The fast-mode noise estimate is 320 to 500 uVrms (.noise), which the fast segment and its redundancy
must absorb.

At the crossing of ff with 1.08 V and 125 degC, the low-noise estimate is 131 uVrms, the highest we found, with
Qint at 269 fC because the latch threshold is low there. The fast delay there is 0.74 ns and the low-noise one
11.8 ns. With VCM 25 mV low (0.575 V) the low-noise delay at slow_cold is 25.6 ns and the fast one at slow_hot
1.27 ns.

Mismatch was tried with `--samples 3` on `comparator_fast` at tt. None of the three samples gave a delay, because each
decided both 1 mV inputs the same way. A staircase of fast decisions on the same three samples in 0.5 mV steps put
their fast-mode offsets at +6.3, +5.8 and -4.3 mV, with no hysteresis above 0.5 mV. The nominal circuit sits within
0.25 mV of zero. The samples printed the same plate voltages as the nominal run and 0.115 pJ a fast decision, less
than the nominal 0.134 pJ because their outputs did not flip.

## Stretch goal

The 80 uVrms stretch is met only at slow_cold. In moderate inversion sigma^2 is about 4 kT gamma / (gm Tint), so for
a fixed pair a lower noise costs integration time. With a 0.5/1 um weak tail the .noise estimate fell by about 8% and
the low-noise delay at slow_hot grew to 37 ns. With 18 um mode capacitors (about 490 fF) it fell by about 14%, and the
delay grew to 34 ns and the energy by 38%. Neither reaches 80 uVrms at slow_hot, so we kept the 340 fF of the
architecture and the faster tail, which leaves the 50 ns window half empty.

## Notes for integration

- Any difference between the impedance of TOP and VCM at the clock edge turns the kickback into an offset of about
  Qkick x (Rtop - Rvcm) / Tint. At tt, 500 Ohm on the DAC side and none on the VCM side gave -17.7 mV during a fast
  integration and -0.31 mV during a low-noise one. The fast part of this is a fast-minus-low-noise offset, which the
  16 LSB redundancy must cover together with mismatch.
- The benches drive CLK with sg13g2_inv_1. A weaker CMP_CLK driver slows the fast decision.
- Both benches need `may_fail = ["edge", "tp", "tn", "tlp", "tlq"]` in their entry, so that a wrong decision leaves
  the delay unprinted instead of voiding the run.
