# Comparator layout

The comparator is drawn by `layout/comparator.py`, which places the kit's PCells one at a time and routes them in
channels. `make layout` writes `build/layout/comparator.gds`, and `make picture` renders
`doc/comparator_layout.png` from it. The cell is 34.2 by 52.2 um (1787 um2), and most of it is the two mode
capacitors.

## Floorplan

Every device has a mirror image about the vertical centre line except the weak tail (XTW, left) and the mode
inverter's NMOS (XLBN, right), which face each other at the ends of the lowest row. The P-side devices are on the left
and the Q-side ones on the right. The strong tail and its switch (XTF, XTS, 4 um each) and the mode inverter's PMOS
(XLBP, 1 um) are drawn as two parallel halves, one on each side, which LVS merges back into the schematic's devices.
No device size changed.

| band, from the bottom | contents, left half from the outside in (the right half mirrors it) |
|---|---|
| channel 0 | gates of the pair row: CLK, LN, LNB, VSS, and INP and INN between VSS shields |
| pair row (NMOS) | ptap1 at x = -17 um, XTW, XTS/2, XTF/2, dummy, XINP1, XINN1 |
| channel 1 | drains and sources of the pair row, gates of the latch row |
| latch row (NMOS) | ptap1 at x = -17 um, XSP, XNNB, XNNA, XIPN, XLNP |
| channel 2 | drains and sources of the latch row, gates of the PMOS row |
| PMOS row (one NWell) | ntap1, XLBP/2, XPP2, XPP1, XPNB, XPNA, XRP, XIPP, XRXP, XLPP |
| channel 3 | drains and sources of the PMOS row |
| mode capacitors | XCP on the left, XCQ on the right, 15 x 15 um each and 3 um apart |

The input pair is ABBA in one row (XINP1, XINN1, XINN2, XINP2) with a 2/1 um dummy at each end, gate and
diffusions on VSS. The strips are ordered TAIL, P, Q, TAIL, TAIL, Q, P, TAIL, so each drain faces the other side's
drain and the tail, and the dummies face TAIL. The NOR gate that drives OUTN sits on the left beside the inverter that
drives SP, so SP and SQ stay on their own sides.

Each mode capacitor's top plate is reached by a TopMetal1 strap at x = -2.6 um (P) or +2.6 um (Q) down to a Metal5
pad below the plate, and its lower plate by a Metal5 tab at x = -7 um (BP) or +7 um (BQ).

## Routing

A gate goes down to the channel below its row, and the drain and source go up to the channel above. Each terminal
drops a Metal2 stub to a Metal3 track, and a net that lies in several channels or reaches a capacitor climbs on
Metal4 columns. The router keeps the channels mirror-symmetric:

- A P-side net and its Q-side image share a track at mirrored spans, and take mirrored columns.
- A net shared by both sides gets a span that is symmetric about x = 0 and a column on each side.
- A pair whose nets both cross the centre line (P and Q in channel 1, XP and XQ, OUTP and OUTN, INP and INN) lies
  between VSS shields, one below, one between and one above. Its stubs and columns reach over both of its tracks, so
  each net of the pair crosses the same shields and the same tracks.
- Such a pair fed only from below takes the lowest tracks of its channel, and one fed only from above the highest,
  so that no other net's stub runs beside theirs.
- Columns of other nets keep 1.5 um from those of P, Q, BP, BQ, XP and XQ.

The P and Q tracks therefore carry equal wiring to within 1 aF in the extracted netlist, and so do XP and XQ, BP and
BQ, SP and SQ, and OUTP and OUTN. The top cell carries a Metal3 label on one track of every net, ports and inner nets
alike (P, Q, TAIL, BP, BQ, XP, XQ, MP, MQ, SP, SQ, NP, NN, LNB, TF).

Substrate ties stand at x = -17 and +16 um in both NMOS rows, which puts every N+ area within 15.8 um of a tie. The
fault in `tests/faults` leaves out the left-hand ones, and LU.b then misses by 6.6 um.

## Checks

| check | tool | result |
|---|---|---|
| DRC | kit's KLayout deck, main and maximal rule sets, through `signoff run` | 0 errors |
| LVS | Magic and netgen, through `signoff run` | match |
| LVS | kit's KLayout deck (`make lvs-klayout`) | match |
| LU.b | `layout/rules.py` | largest distance 15.78 um, margin 4.22 um |
| wide Metal5 spacing | `layout/rules.py` | the two plates are 1.80 um apart, margin 1.56 um (Mn.e) and 1.20 um (over 10 um) |

The kit's KLayout deck reads MOS devices as M lines and MIM capacitors as C lines, extracts every ptap1 and ntap1 as
a device between its metal and the substrate or the well, and keeps the dummies. `layout/kit_netlist.py` writes a
copy of the schematic in that form for `make lvs-klayout`. The deck exits 0 even when the netlists differ, so the
target looks for its line "Comparison mode: PASS".

## Extracted against schematic

Extraction is capacitance only. The wiring adds 193 fF in all, of which P and Q carry 13.6 fF each, XP and XQ
11.1 fF, BP and BQ 9.6 fF, SP and SQ 11.4 fF and OUTP and OUTN 17.7 fF. The schematic column is the netlist without
its former wire estimates. Delays are for 1 mV (fast) and 10 uV (low-noise), and the noise is the .noise estimate.

| corner | fast delay, ns | fast Qint, fC | fast energy, pJ | LN delay, ns | LN noise, uVrms | LN energy, pJ |
|---|---|---|---|---|---|---|
| slow_hot, schematic | 1.055 | 15.7 | 0.096 | 24.5 | 108.0 | 0.959 |
| slow_hot, extracted | 2.195 | 32.6 | 0.186 | 27.7 | 102.9 | 1.034 |
| tt, schematic | 0.647 | 15.5 | 0.112 | 14.9 | 93.1 | 1.091 |
| tt, extracted | 1.358 | 32.4 | 0.220 | 16.7 | 88.5 | 1.183 |
| slow_cold, extracted | 2.420 | 33.9 | 0.168 | 25.8 | 66.0 | 1.023 |
| fast_cold, extracted | 0.880 | 31.5 | 0.264 | 10.3 | 81.7 | 1.313 |

The fast decision takes about twice as long once drawn, because the wiring on P, Q, XP and XQ is several times the
few fF that the schematic estimated. It still meets 3.0 ns at slow_hot with 0.8 ns to spare. The low-noise figures
move little, since the 340 fF mode capacitors dominate there.

At every corner the extracted comparator shifts the held inputs by about -1 uV when LN rises: LN and LNB couple to
INP and INN by a few aF, and not quite equally (INP 3.8 aF to LNB, INN 2.3 aF). The shift is 0.001 LSB in the
converter. At fast_cold it first left the low-noise bench with no delay or noise, because its sampled input came
out at -11.1 uV against -10 uV and the bench refuses a run whose input is more than 10% off. The bench now runs
twice and corrects the plate steps of the second run by the inputs that the first one held, and the fast_cold row
above comes from the `signoff run` of `signoff/saftemp.toml` on 2026-12-25.

Replacing the benches' device probes by copies of the pair and the latch NMOS left every schematic figure the same
(Qint 23.68 fC, window 0.368 ns and delay 1.2225 ns at slow_hot, with the former estimates), except the fast energy,
which moved by 0.1%.

## Design failures on the way

- **Offset from asymmetric wiring.** The first extracted run decided -1 mV the wrong way at slow_hot, with an offset
  between +2 and +4 mV. The router had packed tracks without regard to the centre line, so P and Q, BP and BQ, and XP
  and XQ differed by 0.2 to 0.4 fF in their capacitance to quiet nets, and the LN column ran 0.6 um from the Q column
  over two rows. Averaging each extracted capacitor with its mirror image made both decisions right, which confirmed
  the cause. The fix is the symmetric router above.
- **Drains beside the dummies.** With the strips ordered P, TAIL, TAIL, Q, the P drains faced the dummies and P had
  0.7 fF more to VSS than Q. Reordering the strips so that each drain faces the other side's drain removed it.
- **Neighbours of crossing pairs.** With P and Q on adjacent tracks and other nets' stubs beside the pair's, P still
  saw SP and SQ 0.3 fF more than Q, which flipped the offset to below -1 mV. Putting such pairs at the edge of their
  channel, between shields, with stubs and columns over both tracks, brought every pair within 1 aF.
- **Input kick from LNB.** An unshielded INP track beside LNB (1 fF) moved the sampled input by 0.45 mV at the mode
  change. INP and INN are now shielded like every crossing pair, which leaves the few aF described above.
- **Slow fast decision.** The first symmetric cut put the capacitor straps at x = 6 um and the inverters and NOR gates
  far from the latch. P carried 17 fF of wiring and XP 14.5 fF, and the fast delay was 2.5 ns at slow_hot. Moving the
  straps to 2.6 um, clustering the latch, inverters and NOR gates, and separating XP from XQ by a shield brought it
  to 2.2 ns.
- **Blocked channel.** The stubs of XP and XQ under the latch PMOS shared columns both ways, so no track order
  existed. A 1.6 um gap between the two halves of the PMOS row cleared it.
- **Off-grid tracks.** A short track widened about an odd midpoint landed off the 5 nm grid (metal3_drw_Offgrid).
  Midpoints are now rounded to the grid.
- **Kit LVS.** The kit's deck read no devices from the X lines of the schematic, then found the taps as devices and
  the dummies unmatched. The CDL copy described above answers all three.

A tighter layout would wire the cross-coupled pair locally instead of through channels, which should take back much
of the fast delay. The weak tail and the mode inverter's NMOS remain the only devices without a mirror image.
