Calibration checks outside CI
=============================

The runs recorded below were made on the first drawing of the comparator (one switch set for every trim
unit). On the present drawing, built of trim segments of eight fingers, make neighbours ran only for
samples 1 and 2 at tt (signoff sim signoff/records/neighbours.toml neighbours --samples 2, 2026-12-25):
sample 1 found code 34 with steps of 1.0 mV either side and a residual of 0.22 mV, and sample 2 found
code 32 with a residual of 1.34 mV, because its step from code 31 to 32 is 1.875 mV against 0.8 mV
above it. Code 31 would have left +0.53 mV. The search rounds at half a unit, so a step that mismatch
widens at the 31/32 carry widens the residual with it.

At start-up the engine closes cal_short once sampling has opened, so the search sees only the comparator's
offset, whatever input is held on the sampling switches (the bench holds 0.7 V). A binary search then sets
the six trim bits of the comparator, with one half unit on during the search only, so the search rounds to
the nearer code. CI judges the result with the rows offset_after_calibration (1.5 mV) and offset_shift over
30 mismatch samples. Two further checks take too long for CI or need a modified copy of the project, and
both ran outside CI on 2026-12-25 at tt.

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

The command of make neighbours, with two parallel jobs instead of four, was

.. code-block:: sh

   signoff sim build/neighbours_extracted.toml neighbours --corner tt -j 2 --out build/neighbours \
       | tee build/neighbours.log

It stopped within a second with this error:

.. code-block:: text

   SIGNOFF ERROR: rotsar_preamp is not in library.cells and has no [[cell]] entry

The record listed the comparator's blocks (rotsar_preamp, rotsar_trimdac and rotsar_latch) as the
cells of its bench. They stopped being cells of signoff/rotsar.toml when the comparator benches moved to
the drawn comparator. The record now lists rotsar_comparator, rotsar_bias and rotsar_bootstrap, as the
calibration bench does. The figures below come from a copy of the record with that list and no other
change (build/neighbours_extracted.toml, the same as the record now holds):

.. code-block:: sh

   signoff sim build/neighbours_extracted.toml neighbours --corner tt -j 2 --out build/neighbours \
       | tee build/neighbours.log

This run took 8741 s of wall time (2 h 26 min). Samples 15 and 19 gave no figures (see the failed
samples below), so signoff exited with 1 and reported the row neighbour_record as not measured.

Results
~~~~~~~

Every sample that ran had its plates equalised to 0.0000 mV before the search.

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
     - 30
     - 1.2188
     - 0.2813
     - -0.6562
     - 0.2813
     - 0.60
   * - 2
     - +0.7
     - 31
     - 0.7188
     - -0.2188
     - -0.6562
     - -0.2188
     - 1.00
   * - 3
     - -0.7
     - 34
     - 0.9062
     - 0.0312
     - -0.9062
     - 0.1562
     - 0.07
   * - 4
     - +0.7
     - 36
     - 0.9688
     - -0.0312
     - -0.9688
     - 0.1562
     - 0.07
   * - 5
     - -0.7
     - 28
     - 0.8438
     - 0.0938
     - -0.9062
     - 0.0312
     - 0.25
   * - 6
     - +0.7
     - 30
     - 0.7812
     - -0.1562
     - -1.0312
     - -0.0938
     - 0.36
   * - 7
     - -0.7
     - 32
     - 1.2812
     - 0.2188
     - -0.6562
     - 0.2813
     - 0.50
   * - 8
     - +0.7
     - 29
     - 0.5312
     - -0.4688
     - -1.2812
     - -0.4063
     - 1.15
   * - 9
     - -0.7
     - 33
     - 0.9688
     - 0.0312
     - -0.9688
     - 0.1562
     - 0.07
   * - 10
     - +0.7
     - 31
     - 1.4062
     - 0.4688
     - -0.2813
     - 0.4688
     - 1.25
   * - 11
     - -0.7
     - 33
     - 1.2188
     - 0.3438
     - -0.7188
     - 0.3438
     - 0.79
   * - 12
     - +0.7
     - 30
     - 0.7812
     - -0.0312
     - -1.0312
     - -0.1562
     - 0.08
   * - 13
     - -0.7
     - 27
     - 1.0938
     - 0.2813
     - -0.7188
     - 0.2188
     - 0.69
   * - 14
     - +0.7
     - 36
     - 0.5312
     - -0.5312
     - -1.4062
     - -0.5312
     - 1.21
   * - 15
     - -0.7
     - no result
     -
     -
     -
     -
     -
   * - 16
     - +0.7
     - 30
     - 1.2188
     - 0.2813
     - -0.6562
     - 0.2188
     - 0.60
   * - 17
     - -0.7
     - 30
     - 1.3438
     - 0.4688
     - -0.4688
     - 0.4688
     - 1.07
   * - 18
     - +0.7
     - 32
     - 1.0312
     - 0.2813
     - -0.6562
     - 0.3438
     - 0.75
   * - 19
     - -0.7
     - no result
     -
     -
     -
     -
     -
   * - 20
     - +0.7
     - 28
     - 0.7812
     - 0.0312
     - -0.9062
     - 0.0312
     - 0.08
   * - 21
     - -0.7
     - 31
     - 1.0938
     - 0.2188
     - -0.9688
     - 0.2188
     - 0.50
   * - 22
     - +0.7
     - 30
     - 0.5938
     - -0.4688
     - -1.3438
     - -0.4688
     - 1.07
   * - 23
     - -0.7
     - 29
     - 0.9062
     - -0.0312
     - -1.0312
     - -0.0312
     - 0.07
   * - 24
     - +0.7
     - 30
     - 0.5312
     - -0.4063
     - -1.4062
     - -0.5312
     - 0.87
   * - 25
     - -0.7
     - 30
     - 1.2188
     - 0.1562
     - -0.7188
     - 0.1562
     - 0.36
   * - 26
     - +0.7
     - 29
     - 0.8438
     - -0.1562
     - -1.0938
     - -0.2188
     - 0.33
   * - 27
     - -0.7
     - 29
     - 0.7188
     - -0.1562
     - -1.0938
     - -0.1562
     - 0.36
   * - 28
     - +0.7
     - 30
     - 0.4688
     - -0.5312
     - -1.4688
     - -0.5938
     - 1.13
   * - 29
     - -0.7
     - 32
     - 1.3438
     - 0.3438
     - -0.6562
     - 0.4063
     - 0.69
   * - 30
     - +0.7
     - 34
     - 1.0312
     - 0.0938
     - -0.9062
     - 0.0938
     - 0.20

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Quantity
     - Value
   * - Largest residual
     - 0.531 mV, in samples 14 and 28
   * - Share of it from trim DNL at the 31/32 carry
     - none, neither sample found code 31 or 32
   * - Share of it from the engine's buffers against the ideal drive
     - none, sample 14 reads the same with both drives and sample 28 reads 0.063 mV less with the buffers
   * - Mean residual
     - 0.243 mV
   * - Trim steps away from the carry
     - 0.750 to 1.063 mV, mean 0.935 mV (50 steps)
   * - Trim steps across the 31/32 carry
     - 0.438 to 1.188 mV (6 samples)
   * - Threshold move from the ideal drive to the buffers
     - -0.188 to +0.125 mV, none in 13 samples
   * - Largest residual with the ideal drive
     - 0.594 mV, in sample 28
   * - residual_over_half_step
     - up to 1.25 (sample 10), above 1 in 6 samples

In sample 14 zero lies midway between codes 35 and 36, so its residual is half of a 1.063 mV step, which
is 0.13 mV longer than the mean step. In sample 28 code 29 would have left 0.469 mV instead of 0.531 mV.
The two residuals differ by one resolution step, so the figures cannot say which code was nearer.

The step across the carry was measured in the six samples that found code 31 or 32. It ran from 0.438 to
1.188 mV against a mean of 0.935 mV elsewhere, a DNL of -0.50 to +0.25 mV, well beyond the 0.17 mV carry
mismatch expected in case R18 of the design review. Every measured step was positive, so the trim DAC was
monotonic around every code found. The carry step brackets zero in samples 10 and 21 only. In sample 10 the
0.750 mV carry step left 0.469 mV at code 31, where code 32 would have left 0.281 mV. The half unit is one
unit that feeds outp alone, so it moves the rounding point by about half a mean step and not by half of the
shorter carry step. The carry thus cost this sample 0.19 mV against the better code, although its residual
stayed at about half a mean step.

The buffers moved the threshold at the found code by 0.047 mV on average in magnitude. The shifts take
both signs and all but one are within two resolution steps, so the figures show no systematic error
from the drive.

Of the 28 values of residual_over_half_step, six exceed 1. The figure divides by the smaller of the two
neighbouring steps, which need not be the step that brackets zero. Sample 14, for example, sits exactly
at half its bracketing step and still reads 1.21 against the shorter step on the other side.

Failed samples
~~~~~~~~~~~~~~

The calibration transient of samples 15 and 19 stopped at the start, before any time point was saved.
ngspice reported convergence problems at xlogic.cmp_d and xlogic.valid_d (valid_d alone in sample 19), the
outputs of the engine's analog-to-digital bridge, then "Too many analog/event-driven solution alternations"
and "Transient solution failed". The bench ended with

.. code-block:: text

   calibration bench failed: /work/main/build/neighbours/spec/neighbours/tt_sample_15/calibration.sp: simulation(s) aborted

The logs are build/neighbours/spec/neighbours/tt_sample_15/calibration.log and tt_sample_19/calibration.log.
Sample 15's deck was run again in a fresh ngspice process (build/neighbours_retry15) and failed in the
same way after 565 s, so the failure is reproducible. The calibration bench
builds the same deck apart from its file paths, so the CI rows offset_after_calibration and offset_shift
would fail at tt samples 15 and 19 as well.

The calibration deck now starts at power-up, as the conversion bench does (doc/design_notes.rst). Sample
15's deck, changed in the same way and run on its own, finds code 31, and sample 14's keeps code 36.
With that change, signoff sim signoff/rotsar.toml calibration --corner tt --samples 19 ran every sample,
15 and 19 included, with a residual of at most 0.53 mV (sample 14) and an offset shift of at most
0.0625 mV. The 30-sample rows at the three corners have not been run again.

Short that never closes
-----------------------

tests/faults/short_never_closes.patch keeps cal_short low in cycle 0, so the search runs on the plates as
sampled, with the held input still across them. The short-fault target copies the project without build/
and .git to build/short_fault, applies the patch, builds the copy and runs the calibration bench on two
samples, one for each sign of the held input. Its steps were run one at a time on 2026-12-25, outside CI,
with one job instead of two:

.. code-block:: sh

   rm -rf build/short_fault && mkdir -p build/short_fault
   tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/short_fault
   cd build/short_fault && patch -p1 < tests/faults/short_never_closes.patch && make all
   cd build/short_fault && signoff sim signoff/rotsar.toml calibration --corner tt --samples 2 -j 1 \
       --out build/signoff | tee ../short_fault.log
   grep -q "row offset_after_calibration, missed" build/short_fault.log

The steps took 1437 s of wall time (24 min), including the copy, the build and the extraction of the
comparator.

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
     - 700.07
     - 63
     - -32.281
     - -32.531
     - 32.531
     - 1.5
   * - 2
     - +0.7
     - 700.07
     - 0
     - 30.031
     - 30.219
     - 30.219
     - 1.5

The plates were still 700 mV apart when the search began, so each search ran the trim to an end code and
left the threshold about 31 mV from zero. Both thresholds lay outside the +-16 mV of the normal search,
and the bench searched again over +-64 mV. signoff reported

.. code-block:: text

   row offset_after_calibration, missed on the schematic: 32.5312 mV (at most 1.5) at tt sample 1; 2 values from 30.219 to 32.531, 2 outside

and exited with 1, as it must for a missed row. The grep found the line, so the fault is caught as the
target requires. offset_shift was met in both samples (0.25 mV at most). The summary is in
build/short_fault.log and each sample's logs are in build/short_fault/build/signoff/spec/calibration/.
