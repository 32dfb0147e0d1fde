# Model bench: run time at a corner

The model bench compares its codes with a whole-sensor run of its own at each corner. The plan counted one pair for
that run, which would have taken about 3.5 minutes. The first pair after reset starts from mid-scale presets, and at
slow_cold it read D_PTAT 416 against 408 and D_VBE 800 against 804, with VIN 3.8 LSB off at the sampling instant (the
sensor run of 2026-12-25 on commit 929868d). So the bench runs both pairs, as the sensor bench does, and compares the
second.

Measured with `signoff sim signoff/saftemp.toml model --corner X -j 1 --samples 0`, one corner at a time:

| step | tt | slow_cold |
|---|---|---|
| front-end sweep, 3 supplies | 2 s | 1 s |
| bit weights | 9 s | 6 s |
| comparator thresholds (counted bisection) | 38 s | 32 s |
| comparator noise, fast and low-noise decks | 65 s | 63 s |
| whole-sensor run, two pairs | 7.2 min | 6.8 min |
| bench | 9.1 min | 8.5 min |

Both are over the 8 minutes of the bench's budget, and the item stays in the open items. A mismatch sample runs
without the noise decks and the whole-sensor run and took 45 s at tt.

## Five corners

The hold fix for fast_hot (design note Converter: holding the charge at fast_hot) did not make one pair enough. In a
sensor run at slow_cold on the new circuits the first pair read D_PTAT 411 against 408, while the second read 409
against 409. In the local sign-off run of 2026-12-26 (commit 08385cf) the bench took 565 to 600 s a corner, of which
the whole-sensor run was about 415 s and the two noise decks about 80 s, and 52 to 68 s a mismatch sample, of which
the threshold bisection was 49 s.

Two changes followed, because the model's planted fault reruns all 20 samples and CI must stay within 30 minutes:

- The model's thresholds take eight halvings of the 64 mV bracket (0.25 mV) instead of eleven. The two samples that
  were compared moved by 0.05 and 0.08 mV.
- The front-end sweep, the bit weights and the comparator decks run side by side, each ngspice on one thread.

A mismatch sample then took 32 s at tt, with the same temperature errors (1.215 and 1.015 degC on samples 1 and 2).

## Time-out in CI

The CI run of 9a846cf stopped the model bench at three corners after its 20-minute time-out. At tt the block decks
took 5.8 minutes beside the other runs, among them the front end's four noise decks, and only then did the
whole-sensor pair start, which took 14 minutes more. The pair needs none of the block figures, so it now starts at
once on a thread of its own, and a corner takes about as long as the pair: 12.6 minutes alone at slow_cold, with the
same figures as before (1.262 degC, agreement 0 LSB). The pair is the sensor bench's logic run, so the model bench now
has the sensor bench's time-out of 30 minutes. Its CPU time is unchanged, so the budget of 8 minutes stays missed.
