saftemp datasheet
=================

saftemp is a BJT hotspot temperature sensor for IHP SG13G2. It is placed beside the processor cores and runs from
the 1.2 V core rail. A PTAT core with two npn13G2 devices at a 1:8 emitter ratio biases a third npn13G2 and a scaled
PTAT resistor. A transmission-gate mux presents the two voltages in turn to a 10-bit SAR, which converts each against
the 1.0 V bench reference with a binary cap_cmim DAC. The SAR's comparator is a dual-mode StrongARM latch with a NOR
SR latch. Its first five decisions of a conversion run in fast mode, where the integration nodes carry only their
parasitics, and its last six in low-noise mode, where cap_cmim is switched onto those nodes.

A conversion pair gives D_PTAT and D_VBE. The host forms mu = a D_PTAT / (D_VBE + a D_PTAT) with a = 0.87 for every
part, which does not depend on the reference, and maps it to temperature with a two-point trim at -40 and 125 degC
and 1.2 V, each point averaged over 16 pairs. For example, at tt, 1.2 V and 27 degC the whole-sensor run gave
D_PTAT = 528 and D_VBE = 721, so mu = 0.389 (schematic, extracted comparator, CI run of 2026-12-27 on commit f6980e0). The
weight a is the value that gives the model's smallest error after trim at tt and 1.2 V, read without quantisation on
the recorded typical front end. There the plain ratio (a = 1) leaves 1.30 degC of curvature and a = 0.87 leaves 0.21
degC (model, design note Model: the readout weight). The weight that keeps the denominator flattest (about 0.66)
reads worse than the plain ratio, because D_PTAT itself bends upward with temperature.

Ports
-----

The top level is the subcircuit ``saftemp`` in ``circuits/saftemp.spice``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - core rail, 1.08 to 1.32 V
   * - VREF
     - supply
     - 1.0 V bench reference
   * - CLK
     - in
     - 10 MHz clock, 50 % duty cycle
   * - RST_N
     - in
     - asynchronous reset, active low
   * - DOUT0 to DOUT9
     - out
     - last code (DOUT9 is the MSB), held until the next conversion ends
   * - CH
     - out
     - 1 while DOUT holds D_PTAT, 0 while it holds D_VBE
   * - VALID
     - out
     - high for one cycle after DOUT changes, and low for the first eight pairs after reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - VREF
     -
     - 1.0
     -
     - V
   * - Die temperature
     - -40
     - 27
     - 125
     - degC
   * - CLK frequency
     -
     - 10
     -
     - MHz

VDD is a static level within this range; ripple on VDD is not covered by these results.

RST_N must be released only once VDD and VREF are in range. The comparator evaluates while CLK is low, and a
low-noise decision must end within that 50 ns phase, so the clock must not run faster or with a shorter low phase.
The first eight pairs after reset (25.6 us) are not flagged VALID, because the PTAT core may still be settling and the
DAC presets start from mid-scale.

The results below are simulated at five corners, which move process, passives, supply and temperature together.
``make crossings`` runs the shortest benches where they do not (see the document Crossings of the ranges).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - VDD
     - Temperature
   * - tt
     - tt
     - typical
     - 1.2 V
     - 27 degC
   * - slow_hot
     - ss
     - wcs
     - 1.08 V
     - 125 degC
   * - slow_cold
     - ss
     - wcs
     - 1.08 V
     - -40 degC
   * - fast_cold
     - ff
     - bcs
     - 1.32 V
     - -40 degC
   * - fast_hot
     - ff
     - bcs
     - 1.32 V
     - 125 degC

Conversion timing
-----------------

A pair takes 32 cycles (3.2 us at 10 MHz), 16 for D_PTAT and then 16 for D_VBE. Times are from the rising edge that
starts the pair, and the controller's outputs move just after the edge named. The VBE conversion repeats counts 0 to
15 as counts 16 to 31 with SEL low.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 62

   * - Count
     - Edge
     - Time (ns)
     - Event
   * - 0
     - rising
     - 0
     - SEL rises and the mux puts VPTAT on VIN. The DAC is preset to the last D_PTAT (512 in the first pair
       after reset). TOP_SAMPLE shorts the top plate to VCM and connects both to the tracking divider, and BOOST
       adds the stiffer preset divider. DOUT takes D_VBE of the last pair and CH falls. LN falls and the comparator clock
       stops.
   * - 0
     - falling
     - 50
     - BOOST falls and TRACK rises, so the bottom plates move from the preset to VIN. The plate rails are
       lifted to VDD and dropped to VSS, so the open plate switches leak almost nothing into VIN.
   * - 4
     - falling
     - 450
     - TOP_SAMPLE falls. This is the sampling instant, where the top plate opens and the tracking divider is cut
       off from TOP and VCM.
   * - 5
     - rising
     - 500
     - TRACK falls, the DAC takes 512 and the comparator clock starts.
   * - 5 to 9
     - low phase
     - 550 to 1000
     - Five fast decisions. Each is read at the next rising edge, and the first four move the trial by 256, 128,
       64 and 32. The fifth picks a 32-code segment.
   * - 10
     - rising
     - 1000
     - LN rises while the comparator is in reset. The DAC takes the middle of a 64-code window that starts 16
       codes below the segment.
   * - 10 to 15
     - low phase
     - 1050 to 1600
     - Six low-noise decisions. The first five move the trial by 16, 8, 4, 2 and 1, and the last keeps it or
       takes one off.
   * - 16
     - rising
     - 1600
     - SEL falls and the VBE conversion starts. DOUT takes D_PTAT and CH rises. The DAC is preset to the last
       D_VBE.
   * - 0 of the next pair
     - rising
     - 3200
     - DOUT takes D_VBE and CH falls, as in the first row.

VALID is high for the cycle after each edge at which DOUT changes, from the ninth pair after reset on. Its first
pulse comes with D_PTAT of the ninth pair, 27.2 us after the first rising edge. The low-noise window repairs a
fast-mode error of up to 16 codes in either direction.

Results
-------

The two tables below are typed out by ``doc/datasheet_table.py`` from the reports of signoff runs (``make
datasheet``). The Netlist column is read from the cells that each bench simulated in that run:

- model: the Python model (``model/``), run on block simulations at the same corner or mismatch sample. Its
  bench sweeps the front end's schematic over -40 to 125 degC at 1.08, 1.2 and 1.32 V, measures the array's bit
  weights, bisects the extracted comparator's threshold in each mode, and runs a .noise of the front end with the
  input mux and the tracking array at -40 and 125 degC for the noise that each conversion samples. At each corner
  it also takes the comparator's noise estimates and runs a whole-sensor pair of its own to compare codes. The
  document Error budget gives each source's share.
- schematic: the hand-written subcircuits with junction areas and estimated wire loads.
- extracted: the comparator's layout, extracted by Magic (capacitance only).
- schematic, extracted comparator: every block on its schematic except the comparator. In the whole-sensor bench the
  controller runs as its gate-level netlist in Icarus through d_cosim, with its port cells on transistors.
- RTL in Icarus, standard-cell layout and drawn layout: the controller's testbenches, its OpenROAD flow and our own
  layout rule measurements, which simulate no SPICE netlist.

The noise of the low-noise mode is an estimate, from the integration charge and a .noise of the input pair, because
ngspice's devices are silent in a transient. A reading is one pair, so it also carries the noise that VPTAT and VBE
hold when the array samples them, up to 375 uVrms on VPTAT at 125 degC and 0.52 degC at three sigma on the reading
(model, slow corners). The model draws it on every conversion, so the temperature error rows hold for a single
reading. A stretch row gates nothing. A row listed as an open item is still run and printed, and it is either
pending or missed.

Both tables come from the CI run of 2026-12-27 on commit f6980e0 (``.ci/run`` in a fresh clone with an empty HOME),
at all five corners, with SIGNOFF PASS on both configurations.

Sensor
~~~~~~

.. include:: datasheet_saftemp_rows.rst

Drawn comparator
~~~~~~~~~~~~~~~~

.. include:: datasheet_comparator_rows.rst

The low-noise mode misses its noise stretch goal of 80 uVrms at tt (88.5 uVrms), slow_hot (102.9 uVrms), fast_cold
(81.7 uVrms) and fast_hot (133.2 uVrms). The analog part draws 107 uW at fast_hot (schematic, same run), where the
power row is not judged. Outside these runs, ``make crossings`` met every row at four more corners at their own
supplies, and missed our own row on the sampled charge by 0.014 LSB at ff MOS, wcs passives, 27 degC and 1.08 V,
where the sign-off does not judge it (see the document Crossings of the ranges).

Comparator decision time
------------------------

.. figure:: comparator_delay.png
   :width: 100 %

   Decision time from the clock edge to the latched output against the held input, at tt on the extracted
   comparator. Made by ``make plots`` on 2026-12-25 (``signoff sim flow/plots.toml comparator_sweep --corner tt``,
   commit 4a7d15c), from the testbench ``benches/comparator_sweep.sp``.

Each mode is one run from its own sampled charge, with inputs from 10 uV to 100 mV that alternate in sign, so the
latched outputs switch at every decision. Fast decisions take 1.53 to 1.54 ns at 10 uV and 1.36 ns at 1 mV, and
low-noise ones take 16.6 to 16.7 ns at 10 uV and 14.7 ns at 1 mV. Because each mode is a run of its own, the first
fast decision after a low-noise one, which the row ``fast_delay`` measures, is not in the plot.

Above about 5 mV the negative inputs decide later (1.12 ns against 0.94 ns in fast mode at 100 mV). The bench moves
INP alone, as the array's top plate does against VCM on INN, so a positive input also raises the common mode of the
input pair. That is the likely cause, and it has not been checked by a run of its own.

Temperature error and codes
---------------------------

.. figure:: temperature_error.png
   :width: 100 %

   Error of the reading after the two-point trim against temperature, at each corner and supply, from the model.
   Made by ``make model-plots`` from the model runs of the CI run of 2026-12-27 on commit f6980e0. Each point is
   one pair's reading with the front end's noise drawn.

.. figure:: codes.png
   :width: 100 %

   D_PTAT (solid) and D_VBE (dashed) against temperature at each corner and supply, from the model and the same run.

The curves scatter by about 0.2 degC rms around their trend, from the front end's noise and the one-code steps of
about 0.4 degC. The error is largest at the fast corners, where the curvature left by the weighted ratio and the
supply add. There the 1.08 V curves run about 1.2 degC low between 50 and 120 degC, and the worst reading is
1.80 degC at fast_cold. The slow corners' curves stay up to about 0.8 degC above zero.

Layout
------

.. figure:: comparator_layout.png
   :width: 60 %

   The comparator's drawn layers, from ``make picture`` of ``build/layout/comparator.gds``. The input pair is a
   common centroid and the mode capacitors are mirrored. The cell covers 1786.8 um2 in the CI run named above.

The PTAT core's 3x3 common centroid is not drawn yet, so every block other than the comparator is simulated from its
schematic.
