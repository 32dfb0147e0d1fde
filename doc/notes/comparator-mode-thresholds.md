# Comparator: fast and low-noise thresholds on mismatch

The low-noise search starts 8 codes below the segment that the fast decisions found, so it repairs a fast decision
that is off by up to 8 LSB, or 7.8 mV (SAR controller, Search). Inside the sensor the array's kickback already moves
the fast threshold by 1.0 to 1.5 mV (Fast decisions off by 10 mV in the whole sensor), and the fast noise of 320 to
500 uVrms (SAR comparator, Results) needs about 2.3 mV at 4.5 sigma. That leaves 4.0 mV for the difference between the
comparator's own fast and low-noise thresholds, which mismatch sets. The `comparator_offset` bench measures both
thresholds on one mismatch sample, and the row `mode_offset_difference` holds |fast - low-noise| to 4.0 mV on 20
samples at slow_hot.

## Bench

The comparator is driven as in `comparator_ln`: the DAC top plate is sampled onto INP behind 2.2 pF of cap_cmim, INN
sits on the VCM reservoir, both capacitors return through 50 Ohm, and CLK, LN and the track switches come through
sg13g2_inv_1 cells with the 100 ns clock of the sensor. Each run makes two decisions:

1. a low-noise decision from the settled reset, with its edge at 20 ns,
2. a fast decision at 120 ns, with LN dropped 5 ns into the reset between them, as in `comparator_fast`.

Each decision has its own input. The run is repeated 11 times with `alterparam` and `reset`, and each time both
brackets, which start at +-32 mV, are halved. The mismatch sample stays the same across the resets. A threshold is the
mean of the sampled inputs (INP - INN, 1 ns before the edge) at the two final ends of its bracket. The bracket ends
31 uV wide, so each threshold is good to about 16 uV. The bench prints no threshold when a measure fails, when an
input is off its trial by more than 5% plus 0.1 mV, when the outputs are not at opposite rails (45 ns after the edge
for the low-noise decision, 10 ns for the fast one), or when one end of a bracket never moved.

A sample took 30 to 40 s of one core at both corners (660 s for the 20 samples at slow_hot, 672 s at tt). Each run is
132 ns with the step held to 20 ps.

We first ran three decisions, a fast one from rest ahead of the two above, because the sensor's first low-noise
decision follows a fast one. On tt sample 1 and slow_hot samples 1 and 2 the fast threshold from rest agreed with the
one right after a low-noise decision within 0.1 uV, and the low-noise threshold after a fast decision agreed with the
one from rest within 0.15 uV. The two-decision run takes 31 s a sample at slow_hot instead of 47 s. Note that in the sensor LN falls at cycle 0 and the
first fast decision comes in cycle 5 (SAR controller, Sequence of a conversion), so no fast decision follows a
low-noise one within one reset. The bench's case is the harder one.

The outputs each drive an sg13g2_inv_1 in place of the flip-flops of the other comparator benches. With the
flip-flops, slow_hot sample 5 gave the same thresholds to 0.1 uV and took 74 s instead of 31 s.

## Results

Thresholds in mV, from `signoff sim` with 20 samples at each corner. The difference is |fast - low-noise|.

| sample | tt fast | tt low-noise | tt difference | slow_hot fast | slow_hot low-noise | slow_hot difference |
|---|---|---|---|---|---|---|
| 1 | 6.43 | 5.08 | 1.35 | 8.35 | 5.86 | 2.48 |
| 2 | 5.61 | 5.23 | 0.38 | 6.96 | 6.17 | 0.79 |
| 3 | -4.19 | -4.35 | 0.16 | -5.05 | -4.67 | 0.38 |
| 4 | -3.83 | -3.10 | 0.72 | -4.73 | -3.57 | 1.16 |
| 5 | 9.85 | 8.15 | 1.70 | 12.24 | 9.35 | 2.89 |
| 6 | -9.05 | -9.87 | 0.82 | -10.54 | -10.70 | 0.16 |
| 7 | -2.98 | -2.17 | 0.82 | -3.47 | -2.40 | 1.07 |
| 8 | 0.17 | -0.08 | 0.25 | -0.64 | -0.52 | 0.13 |
| 9 | -2.68 | -2.52 | 0.16 | -4.04 | -3.53 | 0.50 |
| 10 | 7.71 | 7.17 | 0.53 | 9.50 | 7.71 | 1.79 |
| 11 | -6.33 | -6.49 | 0.16 | -7.62 | -7.05 | 0.57 |
| 12 | 6.10 | 5.04 | 1.07 | 7.53 | 5.83 | 1.70 |
| 13 | 4.19 | 4.19 | 0.00 | 4.92 | 4.86 | 0.06 |
| 14 | 5.74 | 5.58 | 0.16 | 5.80 | 5.64 | 0.16 |
| 15 | 0.88 | 1.07 | 0.19 | 1.30 | 1.33 | 0.03 |
| 16 | -4.54 | -3.73 | 0.82 | -5.96 | -4.23 | 1.73 |
| 17 | -0.84 | -0.71 | 0.13 | -0.80 | -0.74 | 0.06 |
| 18 | -4.99 | -4.17 | 0.82 | -4.83 | -4.36 | 0.47 |
| 19 | -6.77 | -7.62 | 0.85 | -6.87 | -7.56 | 0.69 |
| 20 | 6.52 | 6.05 | 0.47 | 8.78 | 7.09 | 1.70 |

The largest difference is 2.89 mV at slow_hot and 1.70 mV at tt, both on sample 5, so the row is met. The thresholds
themselves spread with a sigma of 6.9 mV (fast) and 6.0 mV (low-noise) at slow_hot, and 5.7 and 5.4 mV at tt, but the
two modes move together. Taken with its sign, fast minus low-noise has a mean of +0.32 mV and a sigma of 1.24 mV at
slow_hot, and +0.21 and 0.72 mV at tt. The fast offsets of samples 1 to 3 at tt (+6.43, +5.61 and -4.19 mV) agree with
the earlier staircase in 0.5 mV steps (SAR comparator, Results).

## What sets the difference

To split the difference by device, we ran the bench at slow_hot on a scratch copy of the comparator in which chosen
devices use a copy of the kit's lv NMOS subcircuit with its mismatch scaled by 1e-6. Those devices still draw their
random numbers, so every other device keeps its own sample.

| mismatch removed from | sigma fast (mV) | sigma low-noise (mV) | sigma of fast - low-noise (mV) | largest difference (mV) |
|---|---|---|---|---|
| nothing | 6.88 | 5.95 | 1.24 | 2.89 |
| input pair (XINP1, XINP2, XINN1, XINN2) | 4.64 | 3.69 | 1.03 | 2.67 |
| latch NMOS (XLNP, XLNQ) | 3.41 | 3.29 | 0.63 | 1.16 |

The latch NMOS devices set most of the difference, about 1.1 mV of the 1.24 mV sigma, and the input pair about 0.7 mV
(in quadrature), with little left for the other devices. At 1/0.13 um each latch NMOS has about 11 mV of threshold
sigma. This fits the usual picture of a StrongARM latch. The latch offset reaches the input divided by the gain of the
integration, roughly gm/ID of the pair times the latch threshold, and the pair runs at a higher gm/ID on the weak tail
of low-noise mode. The same latch mismatch then shows less in low-noise mode, and indeed the fast threshold is the
larger one on 10 of the 12 slow_hot samples with more than 5 mV of offset.

## Margin

If fast minus low-noise is Gaussian with the slow_hot figures above, 4.0 mV lies 3.0 sigma above the mean and 3.5
sigma below it, so about 2 comparators in 1000 would pass it at slow_hot. At tt the limit is 5.3 sigma away. With 20
samples the sigma is known to about 16%. The following would widen the margin (estimates from the split above, not
simulated). The budget of the wider window is its 15.6 mV less the same 1.5 mV of kickback and 2.3 mV of noise.

| change | sigma of fast - low-noise at slow_hot (mV) | budget (mV) | budget at |
|---|---|---|---|
| none | 1.24 | 4.0 | 3.0 sigma |
| latch NMOS of four times the area (2/0.26 um) | about 0.82 | 4.0 | about 4.5 sigma |
| input pair of twice the area | about 1.17 | 4.0 | about 3.1 sigma |
| 5 fast and 6 low-noise decisions, 16 LSB of repair | 1.24 | 11.8 | 9.3 sigma |

A larger latch NMOS slows the regeneration and so the fast decision (1.22 ns at slow_hot against the 3 ns limit). A
larger pair also raises the integration gain, which lowers the latch share a little. The wider window keeps the
comparator and the count of decisions, and costs one more low-noise decision a conversion.

## On the extracted comparator

Once the comparator was drawn, `signoff sim signoff/saftemp.toml comparator_offset --corner slow_hot --samples 20`
simulated its extracted netlist. The fast-mode sigma grew to 6.04 mV and the low-noise one to 4.66 mV, because the
wiring on P, Q, XP and XQ slows the fast regeneration, and the largest difference reached 3.80 mV (sample 20) with a
sigma of 1.17 mV. The row still passes, but at 0.2 mV from its bound. We took the wider window of the table above: the
controller now makes 5 fast and 6 low-noise decisions and repairs 16 LSB. The row keeps its bound of 4.0 mV, which was
set for the 8 LSB window, so it now holds 7.8 mV of margin against the 11.8 mV that the wider window leaves.
