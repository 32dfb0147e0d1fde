Crossings of the ranges
=======================

The sign-off corners move process, supply and temperature together. ``make crossings`` runs each block's shortest
bench, the sampling bench and the whole sensor at four more corners where they do not, and writes its log to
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
   * - typical_hot
     - tt
     - 1.2 V
     - 125 degC
     - typical

Results
-------

One run of ``make crossings`` on 2026-12-27, on the circuits of commit f6980e0 (the low-noise front end), on the
schematic of every block except the comparator, which is its extracted netlist. The run took 27 minutes on three
cores. Every row is the specification's, except the sampling rows, which are our own. The sampling bench runs at each
corner's own supply and at 1.08 and 1.32 V, and the table gives the worst of the three, although the sign-off judges
the sampled charge at each corner's own supply alone. The power and replay rows run at tt only, so the crossings
print no value for them, and ``make crossings`` exits with an error for that reason alone.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - fast_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
     - typical_hot
   * - Reading shift over 1.08 to 1.32 V at 27 degC
     - 1.0 degC
     - 0.046
     - 0.034
     - 0.085
     - 0.043
   * - Loop phase margin
     - 55 deg
     - 66.4
     - 65.4
     - 74.5
     - 69.4
   * - PTAT current 20 us after a supply ramp
     - 1 %
     - 5.6e-5
     - 7.4e-6
     - 1.2e-7
     - 3.9e-4
   * - Low-noise comparator noise (estimate)
     - 150 uVrms
     - 130.6
     - within 88.2 to 130.6
     - within 88.2 to 130.6
     - within 88.2 to 130.6
   * - Low-noise decision, 10 uV input
     - 50 ns
     - within 13.0 to 23.2
     - 23.2
     - within 13.0 to 23.2
     - within 13.0 to 23.2
   * - Fast decision, 1 mV input
     - 3.0 ns
     - within 0.95 to 2.29
     - 2.29
     - within 0.95 to 2.29
     - within 0.95 to 2.29
   * - Whole sensor, code error of the last pair
     - 2 LSB
     - 0 (D_PTAT 715, D_VBE 594)
     - 0 (D_PTAT 528, D_VBE 717)
     - 0 (D_PTAT 528, D_VBE 726)
     - 1 (D_PTAT 713 against 712)
   * - Sampled charge against the unloaded source, at the last decision's time
     - 0.25 LSB
     - 0.07
     - 0.17
     - 0.26 at 1.08 V, missed
     - 0.18
   * - Hold drift of TOP - VCM
     - 0.5 mV
     - 0.20
     - 0.09
     - 0.07
     - 0.17
   * - VIN at the sampling instant against the unloaded source
     - 0.25 LSB
     - 0.20
     - 0.06
     - 0.10
     - 0.21

The log prints the worst value and the range for the comparator rows, so the table gives only the range where the
worst fell at another corner.

Findings
--------

Every row is met at the four crossings at each corner's own supply. At fast_mos_slow_passives and 1.08 V (ff MOS,
wcs passives, 27 degC), which the sign-off's row does not judge, the array held 0.26 LSB less PTAT charge than the
source at the last decision, against the 0.25 LSB of our own row. VIN stood 0.05 LSB above the source at the sampling
instant, so about 0.31 LSB went between the sampling instant and the last decision. On commit 08385cf, before the
front end's noise fix, the same point read 0.22 LSB, with 0.07 LSB at the sampling instant and the same loss after
it (sampling bench alone at that point, 2026-12-27). Its cause is not found, and it is listed in the open items.

The first run, on the landed design of 2026-12-25, found both codes 8 to 10
LSB low at fast_hot_low (D_PTAT 712 against 720), the sampled charge 3.33 LSB below the source and VCM drifting
17.8 mV down by the last decision. The leakage deck (``benches/leakage.sp``) traced it to the VCM dividers' NMOS
switches and the bottom-plate switches, which sat at VGS = 0 while open. The design note Converter: holding the
charge at fast_hot describes the fix. The same run had missed the sampling row by 0.29 LSB at
slow_mos_fast_passives, which the stronger tracking divider and preset switch also cured.
