# CI at five corners

CI must stay within 30 minutes on 8 cores with the planted faults. The fifth corner, fast_hot, added a model run, a
sensor run, the sampling bench at three supplies and the short benches, and two new faults joined the batch.

## Where the time went

The first local `signoff run signoff/saftemp.toml` at five corners (2026-12-26, commit 08385cf, 8 cores) took 1183 s
for the rows and 1088 s for the faults, 38 minutes in all. The rows hold about 8200 core-seconds of simulation, so
eight cores cannot finish them in much under 17 minutes. The faults were slow for another reason: signoff gives each
planted fault an equal share of its cores, rounded down, and with five faults on eight cores the model's fault had
one core for its 20 mismatch samples, 55 s each.

| run | rows | faults | whole CI |
|---|---|---|---|
| local, -j 8, eleven halvings, decks one after another | 1183 s | 1088 s | not run |
| CI of b4408ee, -j 10, eight halvings, decks side by side | 1171 s | 327 s | 26 min 11 s, failed: the tt sensor run hit its 15 minute time-out |
| CI of 32bc069, as above with the longer time-outs | 1046 s | 323 s | 23 min 58 s, SIGNOFF PASS for both configurations |

## Changes

- The model's comparator thresholds take eight halvings of the bracket instead of eleven (0.25 mV, a quarter of an
  LSB). The row mode_offset_difference keeps eleven, because its worst sample sits 0.2 mV under its limit.
- The model's three block decks (front-end sweep, bit weights, comparator) run side by side, each ngspice on one
  thread. A mismatch sample went from 55 s to 32 s.
- `make signoff` asks signoff for two cores more than the machine has, so each of the five faults gets two. The rows
  then run ten at a time on eight cores, which stretches each run: the model's corners took 13.5 minutes and the
  sensor's about 10.5, and the sensor at tt, with its controller replay, ran past its 15 minute time-out. The
  sensor's time-out is now 25 minutes and the model's 20. In the CI run of 32bc069 the model's corners took 11.7 to
  12.3 minutes, the sensor's 8.5 to 9.1 and the sensor at tt 13.3.

The whole-sensor pair inside the model bench is the largest single share (about 415 s of a core a corner). One pair
instead of two would halve it, but the first pair after reset still reads D_PTAT 3 LSB off at slow_cold (design note
Model bench: run time at a corner).
