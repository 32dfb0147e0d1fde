# Front end: slips that the short benches void instead of failing

To plant a circuit fault for the startup, loop and supply rows we tried seven slips in the front end, each on a
scratch copy with `signoff sim` at one corner after another (schematic). Only the last one below is caught. It is
the [[fault]] entry of `signoff/saftemp.toml`, with the start-up's sense device XMN1 at 0.5u.

| slip | bench | result |
|---|---|---|
| XMN1 gate on GP instead of BIAS, so the start-up never kicks | startup | no figure at any corner: the core stays off and `reached` finds no crossing, and at slow_hot the operating point is the dead state as well (final_vs_expected_pct -99.97), so settle_error_pct is not printed |
| XMN2 at 1.5u instead of 0.15u | startup | passes: settle error 1.8e-4 % at tt, below 2e-5 % elsewhere |
| nulling resistor XRZ taken from D1 instead of X | loop | void at every corner: `amp_ugf_hz` finds no crossing |
| Miller capacitor XCC returned to VSS instead of GP | loop | void at tt and fast_cold for the same reason |
| XRZ at 32 um instead of 320 um | loop | void at tt and fast_cold for the same reason |
| tail XM5 at 30u instead of 3u | loop | void at tt and fast_cold for the same reason |
| XMN1 at 0.5u instead of 1u | startup | fails at fast_cold with 14.1 %, and the other corners settle |

A void run still fails its row in a sign-off run, but it does not count as a catch, because the bench printed no
figure.

The startup bench uses `reached` in later lines, so a core that never starts ends the run at that measure. The bench
then prints settle_error_pct = 100 all the same. Listing `reached` in the bench's may_fail, and printing
startup_time_us only when the measure succeeds, would turn a dead start-up into a failing figure. We have not made
that change.

The loop bench reads the amplifier's gain as v(GPA) / (v(VR1) - v(VQ1)) with the loop closed through the probe.
Above the loop's unity-gain frequency that ratio no longer follows the amplifier, so a slip that speeds up the
amplifier or weakens its compensation leaves a ratio that dips towards 0 dB and rises again (0.26 dB at 398 kHz
with XRZ at 32 um, at tt). Note also that phase_margin_deg is 180 deg plus the unwrapped loop phase. With XRZ on D1
the phase at the unity-gain frequency was +155 deg at tt, which the bench would print as 335 deg of margin if
`amp_ugf_hz` had not stopped the run. The margin should be wrapped into -180 to 180 deg, and the amplifier's gain
taken from a run in which it alone is driven. Neither change has been made.
