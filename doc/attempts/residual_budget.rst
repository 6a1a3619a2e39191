Residual offset budget
======================

The plan's budget for the residual offset after calibration is 0.9 mV; the specification's limit is
1.5 mV, which every CI run has met.

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Design
     - What changed
     - Largest residual of 30 samples
   * - first cut
     - truncating binary search
     - up to 1.5 steps (analysis, review case R4)
   * - half unit during the search
     - the search rounds
     - 0.97 mV at tt and ff_hot (CI run of 2026-12-25, schematic comparator)
   * - drawn comparator, trim DAC in segments of eight units
     - searches driven as in a conversion
     - 1.34 mV at tt, sample 2 (clean-clone CI run of 2026-12-25)

The 1.34 mV comes from a trim step of 1.9 mV from code 31 to 32 in that sample (doc/calibration_runs.rst).
Units of 0.4/8 um, or thermometer segments for the upper bits, would narrow the carry step. Neither has
been tried.

On the drawing with the latch rows mirrored the largest residual is 0.78 mV at tt, 0.47 mV at ss_cold and
1.16 mV at ff_hot (clean-clone CI run of 2026-12-26 started at 03:34 UTC). The ff_hot sample was not
analysed.

With the engine holding the sampling switches through reset, and the calibration bench started from
power-up with its arrays on vref, the largest residual is 0.78 mV at tt, 0.91 mV at ss_cold and 1.16 mV at
ff_hot (signoff sim calibration, 30 samples a corner, 2026-12-27).
