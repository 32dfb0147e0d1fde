# Front end: slips that the short benches must fail

The startup and loop rows guard the front end with short benches, so a slip in the PTAT core, its amplifier or its
start-up circuit should come out as a failing figure on one of those rows. A run that prints no figure still fails
its row in a sign-off run, but we do not count it as a catch, because nothing then says how far off the circuit is.
Seven slips were first tried on scratch copies, and only one was caught (the start-up's sense device at half width).
Both benches were then repaired, and every slip that breaks its row now fails it with a printed figure.

## Loop bench

The bench breaks the loop at the amplifier output with a Tian probe and reads the margin at the first falling
unity-gain crossing of the loop gain. The margin is 180 deg plus the loop phase there, wrapped into -180 to 180 deg.
The phase comes from cph, which follows it from 0.1 Hz without jumps, so before the wrap a slip that lifted it to
+155 deg at the crossing would have read 335 deg of margin.

The amplifier's own figures (amp_gain_db, amp_ugf_khz) used to come from v(GPA) / (v(VR1) - v(VQ1)) with the loop
closed through the probe. Above the loop's unity-gain frequency that ratio follows the common-mode swing of the two
inputs rather than the amplifier, so under a compensation slip it found no crossing and stopped the run before the
margin was printed. They now come from a copy of the amplifier (Xsolo) that is driven alone at its positive input.
Controlled sources give it the supply, bias and inputs of the real amplifier without loading them, and its output
drives a copy of the mirror line's load (core, start-up, output stage and both arrays). A 1e15 H inductor ties its
output to GP at DC only, which holds the copy at the operating point in spite of its open-loop gain. This is exact
only without mismatch, and the loop row has no samples.

amp_ugf_hz and pole_hz are in the bench's may_fail. Every measure that is read later starts at zero, because a
failed ngspice meas keeps its old value, and a figure is printed only when its measure found a crossing.
phase_margin_deg also needs the running core at the operating point, as before.

## Start-up bench

The bench ramps the supply and compares the core current 20 us after the ramp with the operating point of the
running core. A core that never starts has no crossing for `reached`, which is now in may_fail, so the bench goes
on to print a settle error near 100 %. startup_time_us is printed only when `reached` succeeds. When the operating
point itself is not the running core (more than 25 % from UT ln 8 / R1), the expected current UT ln 8 / R1 stands in
for the final value. A core that starts in the ramp while the operating point lands on the dead state would then read
a few percent and fail the row. We have not seen that case.

## Clean design

The repair leaves the clean figures where they were. The table compares runs of
`signoff sim signoff/saftemp.toml loop|startup --corner X -j 1` before and after the change (schematic).

| corner | phase margin before (deg) | after (deg) | settle error before and after (%) |
|---|---|---|---|
| tt | 78.3861 | 78.3862 | 1.90e-6 |
| slow_hot | 79.7620 | 79.7620 | 1.94e-5 |
| slow_cold | 83.7538 | 83.7538 | 1.24e-6 |
| fast_cold | 74.7144 | 74.7145 | 1.46e-6 |
| fast_hot | 72.8693 | 72.8693 | 5.66e-6 |

The settle error and the start-up time are unchanged to every printed digit. The amplifier's own figures moved,
because they now describe the amplifier alone with its load. Its DC gain is 73.4 to 78.3 dB (73.6 to 78.8 dB from
the old ratio), and its unity-gain frequency is 0.78 to 1.20 MHz, against 0.26 to 0.41 MHz from the old ratio, which
sat near the loop's own crossing.

| corner | amp_gain_db | amp_ugf_khz |
|---|---|---|
| tt | 76.37 | 1031 |
| slow_hot | 73.42 | 784 |
| slow_cold | 74.75 | 1106 |
| fast_cold | 78.34 | 1204 |
| fast_hot | 73.44 | 907 |

## Slips

Each slip was planted in a scratch copy and run at all five corners with the same command (schematic). A void run
is one in which the bench printed no figure for its row.

| slip | bench | before the repair | after the repair |
|---|---|---|---|
| XMN1 gate on GP instead of BIAS, so the start-up never kicks | startup | void at every corner | fails at every corner, 99.92 to 100 % |
| XMN2 at 1.5u instead of 0.15u | startup | passes | passes, 1.84e-4 % at tt and below 2e-5 % elsewhere |
| nulling resistor XRZ taken from D1 instead of X | loop | void at every corner | fails at every corner, -30.4 to -21.5 deg |
| Miller capacitor XCC returned to VSS instead of GP | loop | void at every corner | fails at every corner, 5.6 to 18.6 deg |
| XRZ at 32 um instead of 320 um | loop | void at tt, fast_cold and fast_hot, 46.6 and 48.1 deg at slow_cold and slow_hot | fails at every corner, 43.5 to 48.1 deg |
| tail XM5 at 30u instead of 3u | loop | void at every corner | fails at tt, slow_cold and fast_cold (51.4, 35.4 and 39.7 deg), passes at slow_hot and fast_hot (84.4 and 76.4 deg) |
| XMN1 at 0.5u instead of 1u | startup | fails at fast_cold with 14.1 % | the same |

Both columns were run on the current design. A row with a void corner gives no figure in a sign-off run, even
where other corners printed one. Under the dead start-up the slow_hot operating point is the dead core too
(final_vs_expected_pct -99.97), and the expected current gives 99.99 % there. XMN2 at 1.5u is harmless, so no bench
should catch it.

## Planted faults

Three of the slips are [[fault]] entries of `signoff/saftemp.toml`. A fault is caught when its row goes from pass to
fail, and one failing corner is enough. Run on the scratch copies as the faults check runs them
(`signoff run signoff/saftemp.toml --only =spec --items=ROW`), each row printed a figure at all five corners.

| fault | row | result |
|---|---|---|
| start-up sense device at 0.5u | startup | 14.13 % at fast_cold, the other corners settle |
| start-up sense device on GP | startup | 99.92 to 100 % at every corner |
| Miller capacitor to VSS | phase_margin | 5.58 to 18.64 deg at every corner |
