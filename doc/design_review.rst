Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation against the requirements and the
kit's model cards. Nothing was simulated in either review. The first cut was then reviewed against the landed
circuits, with short simulations, and the changed verification plan that followed was read once more. Each finding
below gives the failing case, its severity, what we changed, and the bench or test that now covers it. R1 to R7 come
from the first review, S1 to S5 from the second, T1 to T6 from the review of the first cut and V1 to V4 from the
review of the changed plan. H1 to H4 and P2 to P6 come from the review of the landed sign-off, and N1 from an
analysis of a single reading's noise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With only 4 + 2 + 1 LSB behind the last fast decision, a fast error is never repaired. About 0.6 mV of fast
       noise and a fast-minus-low-noise offset near 3.6 mV sigma turn a 1.8 mV error into a 2 LSB code error at
       typical, about 3 degC on a 7 mV sample.
     - blocker
     - Eleven decisions: six fast ones find a 16-code segment, and five low-noise ones search a 32-code window that
       starts 8 codes below it. Fast errors up to 8 LSB are corrected with the binary array unchanged.
     - Controller testbench and the model's unit tests (sweeps across segment boundaries with injected fast
       errors); model row on mismatch samples.
   * - R2
     - An NMOS pass switch between P and its mode capacitor charges it only to VDD - Vtn and conducts only after P
       has fallen by Vtn. Qint stays near 40 fC and the noise estimate reads about 185 uV at slow_hot.
     - blocker
     - The mode capacitor's top plate sits on P (and Q), and the NMOS switch takes its lower plate to VSS. LN changes
       only while the latch resets.
     - comparator_ln prints the mode-capacitor voltage at the end of reset and Qint in each mode.
   * - R3
     - Each channel change dumps half of VBE - VPTAT onto a weak VCM reservoir, which a 1 uA divider cannot restore in
       the tracking time. VCM alternates between about 0.42 and 0.58 V at slow_cold and is still moving at the
       sampling instant.
     - major
     - The divider is stiff (about 20 uA) only while tracking, and TOP_SAMPLE opens it together with the top plate.
       VCM sits near 0.6 V.
     - sensor prints VCM at each sampling instant against 0.6 V and its drift to the last decision.
   * - R4
     - Holding the other channel's code, the array makes VIN follow a 0.4 V step, which the VBE leg slews for
       330 ns, and the VPTAT node settles to 0.25 LSB only at the end of tracking.
     - major
     - The bottom plates are preset to this channel's previous code before they move to VIN, so VIN follows a step
       of a few LSB. The first pair after reset starts from mid-scale and is not flagged VALID.
     - sensor prints VIN minus the node voltage at each sampling instant in LSB, for both channel orders, and the
       VALID pulses of the run; the controller testbench checks the preset.
   * - R5
     - A trim at 0 and 90 degC extrapolates every error to the ends. Quantisation was undercounted, DAC mismatch had
       no line, and a 1.14 um unit breaks the MIM area rule.
     - major
     - Trim at -40 and 125 degC, each point averaged over 16 pairs, a 1.15 um unit and a DAC-mismatch line. The
       budget closes at 2.75 degC.
     - model (trim in the model's equations), the model's rows, and the error budget.
   * - R6
     - At slow_cold the amplifier's input common mode is VBE near 0.79 V. A long-L pair and a diode PMOS load leave
       only 45 to 85 mV across the pair at 1.08 V.
     - major
     - A weak-inversion PMOS load with large W and an input pair in moderate inversion keep 100 mV across the pair.
     - loop prints the pair's drain-source voltage and the DC loop gain beside the phase margin at every corner.
   * - R7
     - The CI time budget left out the reruns of the planted faults and the benches run on each mismatch sample.
     - major
     - Counted bisection for offsets, the whole-sensor pair only at the four corners, and faults aimed at short
       benches.
     - CI prints the time of each bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At -40 degC the preset moves the bottom plates by 0.4 V while TOP is shorted to VCM, which puts 0.9 pC on
       VCM. A 12 kOhm divider leaves VCM 52 mV low when the plates move to VIN, and its recovery through the array
       pulls the 60 kOhm VPTAT node, leaving VIN about 8 mV off after 400 ns.
     - major
     - A second divider of about 2 kOhm (BOOST) holds VCM during the 50 ns preset only, so VCM has recovered before
       the plates reach VIN. The VCM reservoir equals the array (2.2 pF), so comparator kickback stays common mode.
     - sensor prints VIN minus the node voltage and the VCM error at each sampling instant.
   * - S2
     - With only the first pair suppressed, VALID rises 4.8 us after reset while the PTAT core may still be
       starting, and the second pair at 125 degC is still 1.5 LSB low from the mid-scale preset.
     - major
     - VALID stays low for the first eight pairs after reset (25.6 us). The datasheet states that RST_N is released
       only once VDD and VREF are in range.
     - Controller testbench; sensor prints the VALID pulses of its two pairs (none).
   * - S3
     - A start-up bench that reads the final current at the end of the same transient passes a core that never
       starts, because the current then equals itself.
     - major
     - The final value comes from a separate operating point, which must lie near UT ln 8 / R1 (R1 measured at the
       corner), and the bench prints nothing when the ramped core does not reach it.
     - startup.
   * - S4
     - After a low-noise decision the lower plates of the mode capacitors sit at VSS. In the next fast decision P
       pulls the floating lower plate below VSS until the NMOS switch conducts, so the MSB decision of every
       conversion sees 340 fF.
     - major
     - In fast mode the lower plates are precharged to VDD during reset and then float.
     - comparator_fast measures the first fast decision after a low-noise one.
   * - S5
     - The mismatch row of the temperature error sees only front-end sweeps and comparator offsets, so DAC
       mismatch three times worse than designed would raise the budget past 3.0 degC and still pass.
     - major
     - The model's mismatch run takes the ten bit weights of each sample from a short cap_cmim bench.
     - model (model/dac_weights.sp on every sample).

Found while designing
---------------------

Five points of the plan did not hold once the blocks were simulated.

- The plan cleared the transmission gates, expecting their mid-rail resistance at slow_cold to rise only 3 to 6 times
  over typical. A DC sweep of a small gate showed 12 to 16 times (59 kOhm at 0.5 V). The mux was sized for the cold
  signal levels, which stay away from mid-rail, and the top-plate switch for 0.6 V at slow_cold. The switch note
  in the design notes gives the sweep.
- The comparator's single tail could not give both a fast decision at slow_hot and a long low-noise integration. The
  tail is split into a weak device used in both modes and a strong one switched in by the inverted LN for fast mode
  only. LN still changes only while the latch resets. comparator_fast and comparator_ln cover both modes.
- The whole-sensor bench showed the fast decisions off by 10 mV or more. The comparator's kickback reached TOP
  through bottom plates that hung on switches sized only for DAC settling, while VCM sat on its reservoir. The VREF
  and VSS switches now scale with their slice to about 50 ps, which brings the in-circuit fast threshold to 1.0 to
  1.5 mV, inside the 8 LSB that the low-noise search repairs. The sensor bench covers it through the code error.
- The plan gave the model one whole-sensor pair a corner. The first pair after reset starts from mid-scale presets and
  read D_PTAT 8 LSB off at slow_cold, so the model compares the second pair, as the sensor bench does, and takes 8.5
  to 9.2 minutes a corner against its 8. The model bench covers the agreement, and the run time is an open item.
- The kit's integrated clock gate has no reset, and its latch came up unknown in the reset test. Its clock is gated
  by RST_N as well, so reset pulls CMP_CLK low and clears the latch. The reset test and the controller's testbench
  cover it, and static timing now checks the enable.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At slow_cold the preset moves the bottom plates from code 809 to 399 while TOP is held at VCM through a
       17 to 30 kOhm top switch. TOP is still 95 mV off VCM at the end of the boost, and the 60 kOhm VPTAT node
       carries the rest, so VPTAT is sampled about 20 LSB high.
     - blocker
     - The VPTAT leg now runs 24 uA into 20 kOhm, and a 4/8 um preset switch with its PMOS in an n-well at VCM
       joins the top switch while the plates are preset. At slow_cold TOP ends the preset 6.3 mV off VCM and VPTAT
       is sampled 1.40 LSB high (0.28 LSB at slow_hot), so the row is still open. The whole sensor converts
       within 2 LSB at every corner.
     - sampling prints the sampled error against the unloaded source at slow_cold and slow_hot, a row of our own
       (at most 0.25 LSB); sensor at every corner.
   * - T2
     - The sensor bench took the ideal code from the node that the array had already pulled, so it saw a
       source-settling error only as R_top / (R_source + R_top) of itself.
     - major
     - The ideal code comes from the node just before SEL connects it to the array. The bench also prints the
       node's sag and TOP - VCM at each sampling instant, and reads VCM just before the edge that ends a conversion.
     - A unit test in which the node dips during tracking and the code follows it must report the dip.
   * - T3
     - The 8 LSB window repairs fast errors below about 7.8 mV, but no sample had ever been measured in both modes.
       A sample whose fast threshold lies more than about 4 mV from its low-noise one would stick at the window edge.
     - major
     - Both thresholds are measured on the same mismatch sample by a counted bisection. On 20 samples of the
       extracted comparator the largest difference is 3.80 mV at slow_hot (sigma 1.17 mV), against the 4.0 mV
       that the window leaves, and the latch NMOS sets most of it. The controller now makes 5 fast and 6 low-noise
       decisions, so the window repairs 16 LSB (11.8 mV after kickback and noise) with the same eleven decisions.
     - comparator_offset on 20 samples at slow_hot, a row of our own (at most 4.0 mV); the controller's
       testbench with fast errors of up to 16 LSB across segment boundaries.
   * - T4
     - The supply figure took the larger of two half-range changes, which can be half of the change over 1.08 to
       1.32 V.
     - minor
     - The figure is now the largest minus the smallest reading over five supplies from 1.08 to 1.32 V.
     - supply at every corner.
   * - T5
     - The start-up reference was the same ramp read later, while the review table spoke of an operating point.
     - minor
     - The final current is the operating point of the running core at the full supply, reached by a DC sweep in
       temperature from 27 degC, and it must lie within 25 % of UT ln 8 / R1.
     - startup at every corner.
   * - T6
     - With the controller's 2342 transistors the whole-sensor bench took 26 to 34 minutes a corner, and ngspice
       stopped at slow_cold and fast_cold.
     - blocker
     - The controller runs as its gate-level netlist in Icarus through d_cosim, with its port cells on
       transistors, so every analog block is still driven by real cells. At tt its transistor netlist replays the
       first pair alone for power and is compared with the logic before every clock edge.
     - sensor at every corner with its time printed in CI; the replay's count of differing outputs, a row of our
       own (at most 0).

Review of the changed verification plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With the planted faults rerunning whole benches, the plan no longer fitted 30 minutes of CI.
     - major
     - The controller replay runs at tt only, the comparator's mismatch thresholds at slow_hot only, and the fault
       that moves the model aims at the mismatch row, whose samples skip the pair.
     - CI prints the time of every bench and of the fault batch.
   * - V2
     - A replay started from a plain deck gets no corner header, a wrapper named like the controller cell is
       replaced by its transistor netlist, and a mismatch between logic and netlist failed nothing.
     - major
     - sensor is a command bench with two decks through the corner's header and netlist. The logic wrapper is
       called sar_ctrl_logic. The replay drives CMP with one ramp a transition at a 10 ns maximum step, and the
       count of differing outputs is a figure with a row of our own.
     - sensor at tt prints logic_differences and the controller's power.
   * - V3
     - Mismatch samples read at 1.2 V only would pass a sample that misses at 1.08 V.
     - major
     - The model's per-sample front-end deck sweeps -40 to 125 degC at 1.08, 1.2 and 1.32 V.
     - model (model/frontend.sp on every sample), and the unit test with a planted supply term.
   * - V4
     - The plan and the work orders disagreed on the controller in the sensor bench, the model's time and VALID.
     - minor
     - Both say the same now. VALID stays low for eight pairs, which the controller's testbench checks, because
       the first VALID at about 27 us lies beyond the whole-sensor run.
     - Controller testbench.

Review of the landed sign-off
-----------------------------

The third review ran the landed design at corners that the sign-off left out (H1 to H4) and read the plan's third
phase against it (P1 to P6). P1, the drawn PTAT core with self-heating on, belongs to the drawing of the core and
is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At ff, 1.32 V, 125 degC with bcs passives both codes came out 14 LSB low. VCM fell 23 mV over the hold
       through the dividers' NMOS switches at VGS = 0, and VPTAT sagged 2.7 LSB through the bottom-plate switches.
     - blocker
     - A fifth corner, fast_hot. Plate and divider rails give every open switch a VGS of about -0.6 V, the PMOS
       switches on the plates sit in a well at VREF, and the tracking divider reaches VCM and TOP through matched
       gates (design note Converter: holding the charge at fast_hot).
     - Every row at fast_hot; benches/leakage.sp names the leaking devices.
   * - H2
     - mu = D_PTAT / (D_PTAT + D_VBE) left up to 1.74 degC of curvature after trim.
     - major
     - The host forms mu = a D_PTAT / (D_VBE + a D_PTAT) with a = 0.87, the minimiser of the model's largest error
       after trim at tt and 1.2 V (design note Model: the readout weight).
     - Unit test on the recorded typical front end (within 0.3 degC, and the plain ratio misses); the model rows
       at five corners and 20 samples.
   * - H3
     - The loop bench printed 180 deg plus the unwrapped phase and stopped at the amplifier's gain under
       compensation slips, and a dead core ended the start-up bench at a measure.
     - major
     - The margin is wrapped into -180 to 180 deg, the amplifier's own figures come from a copy driven alone, and a
       dead core prints a settle error of about 100 %.
     - Planted faults: the Miller capacitor to VSS (phase_margin) and the start-up's sense device on GP (startup).
   * - H4
     - The conversion at slow_cold read 2 LSB against 2, with TOP 3.13 mV from VCM in the sensor and 0.41 mV in the
       sampling bench.
     - major
     - The 3.13 mV came from the warm-up conversion, which the sensor figure wrongly included. The held charge was
       1.35 LSB high; the stronger tracking divider and preset switch bring it to 0.14 LSB (design note Conversion
       margin at slow_cold).
     - The sensor bench prints TOP - VCM at the sampling instant and the last decision; the sampling row.
   * - P2
     - Narrower plate switches cannot reach the sag budget, and its sign flips with supply.
     - major
     - Plate rails lifted and dropped while the plates track.
     - plate_error, a row of our own at fast_hot at 1.08 and 1.32 V.
   * - P3
     - Matched leakers or a weak keeper cannot hold VCM.
     - major
     - Divider rails, and the tracking divider isolated from VCM and TOP by gates at -0.6 V while open.
     - hold_drift, a row of our own at fast_hot at 1.08 and 1.32 V.
   * - P4
     - The sampling bench read the held charge 240 ns into a 1148 ns hold.
     - major
     - The plates hold the channel's code until the last decision's time, and the bench prints the hold drift and
       the plate error apart.
     - sampling at slow_cold, slow_hot and fast_hot.
   * - P5
     - The flattest denominator (a near 0.66) reads worse than a = 1.
     - major
     - a is chosen by the model's largest error after trim instead.
     - The unit test of H2.
   * - P6
     - A fifth corner's CI time was not measured.
     - minor
     - One whole five-corner CI run is timed, and every bench time is printed.
     - .ci/run prints the bench times and the total.
   * - N1
     - One pair's reading carried about 1 mV rms of front-end noise, missing 3.0 degC on slow and fast samples.
     - major
     - Weak-inversion amplifier pair and a gate filter on the output legs.
     - temp_error_mismatch_corners and the model's noise deck.
