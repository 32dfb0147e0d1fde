Error budget
============

The sensor reads temperature from mu = D_PTAT / (D_PTAT + D_VBE) after a two-point trim at -40 and 125 degC and
1.2 V, each trim point averaged over 16 pairs. The specification asks for 3.0 degC after trim from -40 to 125 degC
and 1.08 to 1.32 V, at every corner and on every mismatch sample. One LSB (0.98 mV) is worth up to @PTAT_LSB@ degC on
D_PTAT and @VBE_LSB@ degC on D_VBE (model, @WORST_LSB_CORNER@), so the budget below is in degC after trim, and the
offsets are also given before trim, where they set the range that the trim must cover.

Every figure comes from the Python model (``model/``) run on block simulations at the same corner or mismatch sample
(``model/bench.py``), from @RUN@. ``make error-budget`` prints each line from the saved block figures of that run
(``model/budget.py``), and ``make model-records`` prints the code linearity and the error against temperature at each
supply (``model/records.py``). A line is the largest change that its source alone makes to a reading, over the
temperature range and the supplies, at the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 20 14 26 40

   * - Source
     - After trim
     - Figure and where it comes from
     - How the model treats it
@TABLE@

The lines do not add up to the total, because curvature, supply and quantisation partly cancel and do not peak at
the same temperature. The total is the model's own figure, the largest error of any reading at the corner, and it
is what the rows temp_error and temp_error_mismatch judge.

Decision schedule
-----------------

The controller makes five fast decisions and then six low-noise ones. The fifth fast decision picks a 32-code
segment, and the low-noise search covers a 64-code window that starts 16 codes below it, so a fast error of up to
16 LSB (15.6 mV) is repaired exactly. The fast errors that the budget must cover are the mode offset difference
(@MODE_DIFF@ mV, worst of 20 mismatch samples at slow_hot, extracted), the DAC's kickback into TOP (about 1.5 mV in
the whole-sensor run, schematic) and the fast-mode noise at 4.5 sigma (@FAST_NOISE_WORST@ uVrms at slow_hot, so
@FAST_NOISE_45@ mV, extracted estimate). Together they reach about @FAST_SUM@ mV. A window of 32 codes with five
low-noise decisions would repair only 7.8 mV, which leaves almost no margin, while the 64-code window leaves about
@FAST_MARGIN@ mV. The unit tests of the model check that fast errors of up to 8 LSB, fixed or drawn at random for
each decision, leave every code within 1 LSB.

The sixth low-noise decision costs no conversion time, because every decision has its own 100 ns clock cycle and a
low-noise decision completes within @LN_DELAY@ ns (extracted, slow_hot), and adds the energy of one low-noise
decision a conversion. The low-noise noise (@LN_NOISE@ uVrms at the worst corner, extracted estimate) is
@LN_NOISE_LSB@ LSB, so three sigma stays within @LN_NOISE_DEGC@ degC, and the last decisions need no more
integration charge.
