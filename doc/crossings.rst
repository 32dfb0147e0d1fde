Crossings of the ranges
=======================

The sign-off corners move process, supply and temperature together. ``make crossings`` runs each block's shortest
bench, the sampling bench and the whole sensor at three more corners where they do not, and writes its log to
``build/crossings.log``. It is not part of CI. The corners are in ``flow/crossings.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - fast_hot_low
     - ff
     - 1.08 V
     - 125 degC
     - bcs
   * - slow_mos_fast_passives
     - ss
     - 1.08 V
     - 27 degC
     - bcs
   * - fast_mos_slow_passives
     - ff
     - 1.32 V
     - 27 degC
     - wcs

Results
-------

One run of ``make crossings`` on 2026-12-25, on the schematic of every block except the comparator, which is its
extracted netlist. The run took 9.5 minutes on three cores. Every row is the specification's, except the sampling
row, which is our own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - fast_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - Reading shift over 1.08 to 1.32 V at 27 degC
     - 1.0 degC
     - 0.20
     - 0.29
     - 0.15
   * - Loop phase margin
     - 55 deg
     - 71.6
     - 74.3
     - 82.4
   * - PTAT current 20 us after a supply ramp
     - 1 %
     - 3.9e-6
     - 2.9e-6
     - 3.8e-7
   * - Low-noise comparator noise (estimate)
     - 150 uVrms
     - 130.6
     - within 88.2 to 130.6
     - within 88.2 to 130.6
   * - Low-noise decision, 10 uV input
     - 50 ns
     - within 13.0 to 23.2
     - 23.2
     - within 13.0 to 23.2
   * - Fast decision, 1 mV input
     - 3.0 ns
     - within 0.95 to 2.29
     - 2.29
     - within 0.95 to 2.29
   * - Whole sensor, code error of the last pair
     - 2 LSB
     - **10** (D_PTAT 712 against 720, D_VBE 584 against 594)
     - 1
     - 0
   * - Sampled charge against the unloaded source
     - 0.25 LSB
     - **3.33** (VPTAT after VBE)
     - **0.54**
     - 0.09

The log prints the worst value and the range for the comparator rows, so the table gives only the range where the
worst fell at another corner.

Findings
--------

At fast_hot_low both codes come out 8 to 10 LSB low. The sampling bench shows the same sign in both channel orders
(VPTAT -3.33 LSB, VBE -2.40 LSB), while VIN is only 1.0 and 0.17 LSB below the unloaded source at the sampling
instant, so most of the error appears after the top plate has opened, as the held charge is read 240 ns later. An
array without the preset switch gives the same figure (3.34 LSB), so the preset switch is not its cause. In the
sensor run VCM drifts 17.8 mV down from the sampling instant to the last decision, against 5.4 and 7.0 mV at the
other two crossings and 4.1 to 7.5 mV at the sign-off corners. Leakage at ff and 125 degC through the switches of
the VCM dividers and the top plate, which are all off while the array holds its charge, is the likely mechanism,
and it has not been confirmed yet. The item is in the open items as ``crossing-fast-hot-low``.

At slow_mos_fast_passives the sampling row is missed by 0.29 LSB, while the whole sensor converts within 1 LSB.
This is the slow-tracking failure of the sign-off corners slow_cold and slow_hot, which is described in the design
note on the sampled charge after the preset.
