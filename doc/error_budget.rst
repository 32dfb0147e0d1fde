Error budget
============

The sensor reads temperature from mu = a D_PTAT / (D_VBE + a D_PTAT) after a two-point trim at -40 and 125 degC and
1.2 V, each trim point averaged over 16 pairs. The specification asks for 3.0 degC after trim from -40 to 125 degC and
1.08 to 1.32 V, at every corner and on every mismatch sample. One LSB (0.98 mV) is worth up to 0.43 degC on D_PTAT and
0.34 degC on D_VBE (model, slow_cold), so the budget below is in degC after trim, and the offsets are also given
before trim, where they set the range that the trim must cover.

The weight a = 0.87 is one constant for every part, and the model, its trim, the budget and the records all use it.
It is the value that gives the model's smallest error after trim at tt and 1.2 V, read without quantisation on the
recorded typical front end. On that front end the plain ratio (a = 1) leaves 1.30 degC of curvature, a = 0.87 leaves
0.21 degC, and the weight of the flattest denominator (a = 0.66) leaves 2.18 degC, because D_PTAT itself bends upward
with temperature (model, design note Model: the readout weight).

The figures come from the Python model (``model/``), run on block simulations at the same corner or mismatch sample
(``model/bench.py``) in the CI run of 2026-12-27 on commit f6980e0 (``.ci/run`` in a fresh clone), at the five
corners, on 20 mismatch samples at tt and on 10 at each of slow_hot and fast_hot, unless a line names a testbench of
its own. ``make error-budget`` prints the model's lines from the block figures that this run saved
(``model/budget.py``), and ``make model-records`` prints the code linearity and the error against temperature at each
supply (``model/records.py``, recorded in the document Model records). A line is the largest change that its source
alone makes to a reading, over the temperature range and the supplies, at the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 20 14 26 40

   * - Source
     - After trim
     - Figure and where it comes from
     - How the model treats it
   * - Quantisation
     - 0.47 degC (slow corners)
     - Largest change of a reading between 10-bit codes and exact fractions of VREF, with both trim points quantised
       too (model). 0.44 to 0.47 degC over the corners.
     - The controller's search, decision by decision, which gives floor codes.
   * - Comparator noise, low-noise mode
     - 0.18 degC at 3 sigma (fast_hot)
     - 133.2 uVrms at fast_hot, 66.0 to 133.2 uVrms over the corners (extracted, estimate, from the comparator_ln
       testbench inside the model bench). That is 0.14 LSB.
     - A Gaussian draw with a fixed seed on every low-noise decision at the corners, and the fast-mode estimate
       (272 to 477 uVrms) on every fast one. Mismatch samples run without the comparator's noise, because mismatch
       hardly moves it and its two decks take about a minute of a core.
   * - Front-end noise
     - 0.52 degC at 3 sigma (slow corners)
     - The noise that VPTAT and VBE carry as the array samples them, from a .noise of the front end with the input
       mux and the tracking array, 1 kHz to 1 GHz (model deck inside the model bench, schematic). VPTAT carries 254
       to 298 uVrms at -40 degC and 338 to 375 uVrms at 125 degC over the corners and samples, up to 0.38 LSB, and
       VBE 99 to 195 uVrms. One pair's reading carries 0.46 to 0.52 degC of it at three sigma.
     - A Gaussian draw with a fixed seed on each conversion's input, at every corner and sample, with each channel's
       figure at the reading's temperature (straight between -40 and 125 degC). The trim points average theirs
       over 16 pairs.
   * - Comparator offset
     - 0.04 degC (worst sample)
     - Before trim, the low-noise threshold spreads by 4.3 mV sigma over the 20 samples at tt, worst 10.2 mV, which
       moves the reading at 27 degC by 0.96 degC (extracted, counted bisection in the comparator_offset testbench
       inside the model bench). It is common to both codes, so the trim removes nearly all of it.
     - The threshold of each mode on every decision, referred to VIN through the measured attenuation from the
       bottom plates to TOP (0.971 to 0.976).
   * - Amplifier offset, npn area and resistor spread on VPTAT
     - in the sample total
     - Before trim, VPTAT spreads by 23.3 mV sigma at 27 degC and 1.2 V over the 20 samples at tt, 9.9 degC, and by
       20.6 and 20.7 mV over the samples at slow_hot and fast_hot (model on the schematic front end). After trim the
       worst sample reads 1.66 degC at tt against 1.05 degC without mismatch, 1.59 degC at slow_hot and 2.55 degC
       at fast_hot.
     - Each sample's own front-end sweep at three supplies.
   * - VBE spread
     - in the sample total
     - Before trim, VBE spreads by 2.7 mV sigma at tt, 0.94 degC (model on the schematic front end).
     - As above.
   * - Curvature
     - 1.06 degC (fast corners)
     - Error of mu at 1.2 V from exact voltages after trim: 0.21 degC at tt, 0.62 degC at the slow corners and
       1.06 degC at the fast ones (model on the schematic front end). The plain ratio left 1.74 degC at the slow
       corners and 1.30 degC at tt in the run of 2026-12-25 on commit 3323842.
     - The sweep's 1 degC points joined by a cubic spline, read every 0.1 degC.
   * - Supply, 1.08 to 1.32 V
     - 1.04 degC (fast corners)
     - Change of the reading from 1.2 V to either end at one temperature, after the trim at 1.2 V: 0.73 degC at tt
       and 0.59 degC at the slow corners (model on the schematic front end).
     - The front end swept at 1.08, 1.2 and 1.32 V. The array and the comparator are taken at the corner's own
       supply.
   * - DAC mismatch
     - 0.18 degC (worst sample)
     - Trial levels against the line through their end points: 0.43 LSB at worst over the 40 samples, below
       0.04 LSB at every corner (model from the cap_cmim testbench on each sample, schematic).
     - Every trial level from the ten measured bit weights.
   * - Sampling and settling
     - not in the model
     - The charge that the array holds at the last decision differs from the source by at most 0.18 LSB
       (slow_hot), 0.13 LSB at slow_cold and 0.07 LSB at fast_hot (sampling testbench, schematic with the
       extracted comparator). At 0.43 degC an LSB that is up to 0.08 degC. Outside the sign-off's corners it
       reached 0.26 LSB at ff MOS, wcs passives, 27 degC and 1.08 V (document Crossings of the ranges).
     - The model converts the unloaded DC voltages. The whole-sensor pair that it is compared with includes the
       sampling, and the two agree within 1 LSB at every corner.
   * - Total
     - 1.80 degC (fast_cold); 2.55 degC (worst of 40 samples, fast_hot)
     - The model's figure at each corner and on each sample, against 3.0 degC. The worst sample reads 1.66 degC at
       tt and 1.59 degC at slow_hot. The stretch goal of 1.5 degC is met at tt (1.05 degC) and at the slow corners,
       and missed at fast_cold (1.80 degC) and fast_hot (1.74 degC).
     -

The lines do not add up to the total, because curvature, supply and quantisation partly cancel and do not peak at
the same temperature. The total is the model's own figure, the largest error of any reading at the corner, and it
is what the rows temp_error, temp_error_mismatch and temp_error_mismatch_corners judge. Every figure in it draws
the front end's noise once for each conversion, so it holds for one reading and not for an average.

Decision schedule
-----------------

The controller makes five fast decisions and then six low-noise ones. The fifth fast decision picks a 32-code segment,
and the low-noise search covers a 64-code window that starts 16 codes below it, so a fast error of up to 16 LSB (15.6
mV) is repaired exactly. The fast errors that the window must cover are the mode offset difference (3.80 mV, worst of
20 mismatch samples at slow_hot, extracted, row mode_offset_difference of the same run), the DAC's kickback into TOP
(up to 1.5 mV in the capacitive testbench of the design note Fast decisions off by 10 mV in the whole sensor,
schematic) and the fast-mode noise at 4.5 sigma (477 uVrms at fast_hot, so 2.1 mV, extracted estimate). Together they
reach about 7.4 mV. A window of 32 codes with five low-noise decisions would repair only 7.8 mV, which leaves almost
no margin, while the 64-code window leaves about 8.2 mV. The unit tests of the model check that fast errors of up to 8
LSB, fixed or drawn at random for each decision, leave every code within 1 LSB.

The sixth low-noise decision costs no conversion time, because every decision has its own 100 ns clock cycle and a
low-noise decision completes within 27.6 ns (extracted, slow_hot). It adds the energy of one low-noise decision a
conversion. The noise in low-noise mode (133.2 uVrms at fast_hot, extracted estimate) is 0.14 LSB, so three sigma
stays within 0.18 degC, and the last decisions need no more integration charge.
