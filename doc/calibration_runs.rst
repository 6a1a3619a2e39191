Calibration checks outside CI
=============================

At start-up the engine closes cal_short once sampling has opened, so the search sees only the comparator's
offset, whatever input is held on the sampling switches (the bench holds 0.7 V). A binary search then sets
the six trim bits of the comparator, with one half unit on during the search only, so the search rounds to
the nearer code. CI judges the result with the rows offset_after_calibration (1.5 mV) and offset_shift over
30 mismatch samples. Two further checks take too long for CI or need a modified copy of the project, and
both ran outside CI on 2026-12-26 at tt. The comparator was the present drawing, with the latch rows drawn
mirrored and the tail and trim DAC redrawn, and the threshold searches were the windowed ones.

Both runs simulate the comparator netlist that Magic extracts from the drawn cell. rotsar_bias and
rotsar_bootstrap come from their schematics, which is why signoff marks the rows as on the schematic. The
machine was shared with other simulation jobs throughout, so the wall times are longer than on an idle
machine. All outputs are under build/ and are not committed.

Trim steps around the found code
--------------------------------

For every sample the bench runs the calibration deck, reads the found code from the trim lines and then
searches the threshold at 0.45 V common mode with the found code and with both neighbours. These three
searches drive latch_clk, pre_en and the trim lines through sg13g2_buf_1 on dvdd, as the engine does. A
fourth search repeats the found code with the first cut's ideal sources and a 48 ns preamplifier
off-time. Each threshold comes from an 11-trial search over +-64 mV, so it is read to 62.5 uV, and every
step and shift below is a multiple of that.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - held_input_v
     - differential input held through calibration, +0.7 V in even samples and -0.7 V in odd ones
   * - equalised_mv
     - plate difference 10 ns before the first comparison of the search
   * - trim_code
     - code left by the start-up search
   * - threshold_found_mv
     - threshold with the found code and the engine's buffers
   * - threshold_below_mv, threshold_above_mv
     - the same with code - 1 and code + 1. A high trim bit lowers the threshold, so code - 1 has the
       higher one
   * - threshold_ideal_drive_mv
     - threshold with the found code and the first cut's ideal drive
   * - step_below_mv, step_above_mv
     - threshold_below_mv - threshold_found_mv and threshold_found_mv - threshold_above_mv
   * - residual_over_half_step
     - magnitude of threshold_found_mv over half the smaller of the two steps. The stretch row
       neighbour_record asks for at most 1
   * - drive_shift_mv
     - threshold_found_mv - threshold_ideal_drive_mv

Run
~~~

make neighbours ran on 2026-12-26, started at 10:19:21 UTC, with four parallel jobs:

.. code-block:: sh

   signoff sim signoff/records/neighbours.toml neighbours --corner tt -j 4 --out build/neighbours \
       | tee build/neighbours.log

It took 1920 s of wall time (32 min). Every one of the 30 samples ran and gave its figures. signoff
reported

.. code-block:: text

   row neighbour_record, missed on the schematic: 1.875 (at most 1) at tt sample 10; 30 values from 0.0667 to 1.875, 9 outside

make exited with 0, since the target's pipeline ends in tee and signoff's own exit status is not kept. The
summary is in build/neighbours.log and each sample's figures and logs are in
build/neighbours/spec/neighbours/.

Results
~~~~~~~

Every sample had its plates equalised to 0.0000 mV before the search, and the found codes run from 29 to 35.

.. list-table::
   :header-rows: 1

   * - Sample
     - Held input (V)
     - Code
     - Code below (mV)
     - Found code (mV)
     - Code above (mV)
     - Ideal drive (mV)
     - Residual over half step
   * - 1
     - -0.7
     - 35
     - 0.4688
     - -0.4688
     - -1.3438
     - -0.4688
     - 1.07
   * - 2
     - +0.7
     - 32
     - 1.2188
     - -0.6562
     - -1.5312
     - -0.6562
     - 1.50
   * - 3
     - -0.7
     - 31
     - 1.3438
     - 0.5312
     - -0.5312
     - 0.4688
     - 1.31
   * - 4
     - +0.7
     - 31
     - 1.1562
     - 0.2188
     - -0.9688
     - 0.2813
     - 0.47
   * - 5
     - -0.7
     - 32
     - 0.9062
     - -0.2813
     - -1.1562
     - -0.2188
     - 0.64
   * - 6
     - +0.7
     - 30
     - 1.0312
     - 0.1562
     - -0.8438
     - 0.1562
     - 0.36
   * - 7
     - -0.7
     - 31
     - 0.9062
     - -0.0312
     - -1.2812
     - -0.0312
     - 0.07
   * - 8
     - +0.7
     - 30
     - 0.5938
     - -0.4688
     - -1.2812
     - -0.4688
     - 1.15
   * - 9
     - -0.7
     - 31
     - 1.1562
     - 0.2813
     - -0.8438
     - 0.2813
     - 0.64
   * - 10
     - +0.7
     - 31
     - 0.5312
     - -0.4688
     - -0.9688
     - -0.4063
     - 1.88
   * - 11
     - -0.7
     - 31
     - 0.4688
     - -0.4063
     - -1.2188
     - -0.3438
     - 1.00
   * - 12
     - +0.7
     - 32
     - 0.9062
     - 0.3438
     - -0.5938
     - 0.2813
     - 1.22
   * - 13
     - -0.7
     - 32
     - 0.6562
     - -0.0312
     - -0.9688
     - 0.0312
     - 0.09
   * - 14
     - +0.7
     - 30
     - 0.9062
     - -0.0312
     - -0.9688
     - -0.0312
     - 0.07
   * - 15
     - -0.7
     - 30
     - 0.5312
     - -0.3438
     - -1.3438
     - -0.2813
     - 0.79
   * - 16
     - +0.7
     - 32
     - 0.7812
     - -0.1562
     - -1.0312
     - -0.2188
     - 0.36
   * - 17
     - -0.7
     - 29
     - 0.6562
     - -0.0938
     - -1.0312
     - -0.1562
     - 0.25
   * - 18
     - +0.7
     - 32
     - 0.8438
     - -0.3438
     - -1.2812
     - -0.3438
     - 0.73
   * - 19
     - -0.7
     - 32
     - 0.9688
     - 0.0938
     - -0.9062
     - 0.0938
     - 0.21
   * - 20
     - +0.7
     - 34
     - 0.5312
     - -0.5938
     - -1.4062
     - -0.4688
     - 1.46
   * - 21
     - -0.7
     - 30
     - 0.6562
     - -0.3438
     - -1.1562
     - -0.3438
     - 0.85
   * - 22
     - +0.7
     - 35
     - 0.5312
     - -0.4063
     - -1.3438
     - -0.4063
     - 0.87
   * - 23
     - -0.7
     - 30
     - 0.5312
     - -0.4688
     - -1.4062
     - -0.5312
     - 1.00
   * - 24
     - +0.7
     - 30
     - 0.8438
     - -0.1562
     - -1.0938
     - -0.1562
     - 0.33
   * - 25
     - -0.7
     - 34
     - 1.2188
     - 0.1562
     - -0.7188
     - 0.1562
     - 0.36
   * - 26
     - +0.7
     - 35
     - 0.7188
     - -0.1562
     - -1.0312
     - -0.1562
     - 0.36
   * - 27
     - -0.7
     - 32
     - 0.5312
     - -0.7812
     - -1.7812
     - -0.7188
     - 1.56
   * - 28
     - +0.7
     - 32
     - 0.5938
     - 0.2188
     - -0.7188
     - 0.1562
     - 1.17
   * - 29
     - -0.7
     - 33
     - 0.5312
     - -0.4063
     - -1.4062
     - -0.4063
     - 0.87
   * - 30
     - +0.7
     - 32
     - 0.6562
     - -0.4688
     - -1.4688
     - -0.5312
     - 0.94

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Quantity
     - Value
   * - Largest residual
     - 0.781 mV, in sample 27
   * - Next largest residuals
     - 0.656 mV (sample 2) and 0.594 mV (sample 20)
   * - Mean residual
     - 0.319 mV
   * - Trim steps away from the carry
     - 0.750 to 1.125 mV, mean 0.930 mV (44 steps)
   * - Trim steps across the 31/32 carry
     - 0.375 to 1.875 mV (16 samples)
   * - Threshold move from the ideal drive to the buffers
     - -0.125 to +0.063 mV, none in 15 samples
   * - Largest residual with the ideal drive
     - 0.719 mV, in sample 27
   * - residual_over_half_step
     - up to 1.88 (sample 10), above 1 in 9 samples

Every residual is within the 1.5 mV of offset_after_calibration. The three largest are the following.

- Sample 27 found code 32 with -0.781 mV, where code 31 would have left +0.531 mV. Its carry step is
  1.313 mV against the mean of 0.930 mV. The half unit is one unit that feeds outp alone, so it should move
  the rounding point by about half a mean step (0.47 mV) and not by half of a wider carry step. Zero lay
  0.53 mV below the threshold of code 31, just beyond that point, which fits the search going on to code 32.
- Sample 2 has the widest carry step, 1.875 mV. Code 32 left 0.656 mV and code 31 would have left
  1.219 mV, so the search took the nearer code, and the residual is about a third of the step.
- In sample 20 code 33 would have left 0.531 mV instead of 0.594 mV. The two residuals differ by one
  resolution step, so the figures cannot say which code was nearer.

The step across the carry was measured in the 16 samples that found code 31 or 32. It ran from 0.375 to
1.875 mV against a mean of 0.930 mV elsewhere, a DNL of -0.56 to +0.95 mV, well beyond the 0.17 mV carry
mismatch expected in case R18 of the design review. Every measured step was positive, so the trim DAC was
monotonic around every code found.

The buffers moved the threshold at the found code by 0.033 mV on average in magnitude and by -0.004 mV on
average with sign. Every shift is within two resolution steps, so the figures show no systematic error from
the drive.

Of the 30 values of residual_over_half_step, nine exceed 1 and two (samples 11 and 23) equal it. The figure
divides by the smaller of the two neighbouring steps, which need not be the step that brackets zero. Sample
10 reads 1.88 because its 0.500 mV carry step lies on the side away from zero, while its residual of
0.469 mV is under half of its 1.000 mV bracketing step. Against the bracketing step alone, only samples 20
(1.06) and 27 (1.19) exceed 1, and samples 1 and 3 sit exactly at half their bracketing step.

No sample failed in this run. On the first drawing (2026-12-25) the calibration transient of samples 15
and 19 lost its operating point at the engine's bridges. The calibration deck has started at power-up since
then (doc/design_notes.rst).

Short that never closes
-----------------------

tests/faults/short_never_closes.patch keeps cal_short low in cycle 0, so the search runs on the plates as
sampled, with the held input still across them. The short-fault target copies the project without build/
and .git to build/short_fault, applies the patch, builds the copy and runs the calibration bench on two
samples, one for each sign of the held input.

The record comes from make short-fault on 2026-12-26, started at 10:14:48 UTC on the present drawing (latch
rows mirrored, tail and trim DAC redrawn) and with the windowed threshold searches. It took 184 s of wall
time, including the copy, the build and the extraction of the comparator, with two ngspice jobs.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 10 14 14 12 10

   * - Sample
     - Held input (V)
     - Plates before the search (mV)
     - Code
     - Threshold at 0.45 V (mV)
     - Threshold at 0.05 V (mV)
     - Residual (mV)
     - Limit (mV)
   * - 1
     - -0.7
     - 700.11
     - 63
     - -28.156
     - -28.094
     - 28.156
     - 1.5
   * - 2
     - +0.7
     - 700.14
     - 0
     - 30.531
     - 30.469
     - 30.531
     - 1.5

The plates were still 700 mV apart when the search began, so each search ran the trim to an end code and
left the threshold 28 to 31 mV from zero. Both thresholds lay outside the +-2 mV window of the residual
search, and in both samples the bench searched again over +-64 mV (threshold_wide.log). signoff reported

.. code-block:: text

   row offset_after_calibration, missed on the schematic: 30.5312 mV (at most 1.5) at tt sample 2; 2 values from 28.156 to 30.531, 2 outside

The target's grep found the line and make exited with 0, so the fault is caught as the target requires.
offset_shift was met in both samples (0.0625 mV). The summary is in build/short_fault.log and each sample's
logs are in build/short_fault/build/signoff/spec/calibration/. The run on the first drawing (2026-12-25)
had found the same end codes, with residuals of 32.531 and 30.219 mV.
