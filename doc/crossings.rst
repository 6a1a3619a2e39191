Crossings
=========

These runs were made on the first drawing of the comparator (557 transistors, one switch set for every trim
unit, 165 tail fingers of 0.4/4 um) and have not been repeated on the present drawing (287 transistors,
doc/design_notes.rst), whose figures at the CI corners are in the README.

CI judges the converter at tt, ss_cold and ff_hot, where the slow and fast corners sit at their own ends
of the supply and temperature ranges. The crossings are the remaining combinations of those ranges, with
ss at 70 C, ff at 1.08 V, sf and fs at both temperatures and the passives at the other extreme. We ran
the shortest bench of each block at every crossing on 2026-12-25, outside CI:

.. code-block:: text

   signoff sim signoff/records/crossings.toml sample_hold latch_hold comparator_noise decision \
       --corner ss_hot,ff_low_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_bcs,ff_hot_wcs \
       --samples 0 -j 3 --out build/crossings

This is the command of `make crossings` with three parallel jobs instead of four, because the machine was
shared with other work. Every comparator bench runs on the netlist that Magic extracts from the drawn
cell. The bias, the sampling switches, the arrays and the kit's standard cells are simulated from their
schematics, which is why signoff marks each row as met on the schematic. A signoff sim run is not a
sign-off. No mismatch samples were drawn. The reference is 0.8 V and the input common mode 0.45 V at
every corner.

Every figure meets its limit at every crossing, and every run finished and printed all of its figures.
The summary is in build/crossings.log and each run's own log in
build/crossings/spec/<bench>/<corner>/run.log.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 20 25

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - ss_hot
     - ss
     - 1.08 V
     - 70 C
     - wcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - sf_cold
     - sf
     - 1.08 V
     - 0 C
     - typical
   * - sf_hot
     - sf
     - 1.08 V
     - 70 C
     - typical
   * - fs_cold
     - fs
     - 1.08 V
     - 0 C
     - typical
   * - fs_hot
     - fs
     - 1.08 V
     - 70 C
     - typical
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

Decision time
-------------

The decision is timed at 1 mV above and 1 mV below the comparator's threshold, each after a full-scale
decision of the other sign. The decision_time row (400 ns) is set at ss_cold in CI, and here every
crossing is held to the same limit. The latch column gives its time to valid for the two signs, and the
shortest delay is the
shortest clock fall after the start that still gives the right decision. Neither the threshold nor the
shortest delay has a limit.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Threshold (mV)
     - Settled above (mV)
     - Settled below (mV)
     - Decision above (ns)
     - Decision below (ns)
     - Latch (ns)
     - Shortest delay (ns)
   * - ss_hot
     - -0.844
     - 1.01
     - -1.91
     - 127.9
     - 86.7
     - 9.1, 9.3
     - 53.00
   * - ff_low_hot
     - -1.156
     - 0.64
     - -2.24
     - 274.4
     - 63.3
     - 5.8, 5.9
     - 43.25
   * - sf_cold
     - -0.844
     - 0.86
     - -2.02
     - 100.1
     - 58.7
     - 6.5, 6.7
     - 36.75
   * - sf_hot
     - -1.031
     - 0.78
     - -2.15
     - 300.5
     - 70.5
     - 6.8, 7.0
     - 43.25
   * - fs_cold
     - -0.844
     - 0.84
     - -1.99
     - 90.1
     - 61.3
     - 6.9, 7.0
     - 36.75
   * - fs_hot
     - -0.969
     - 0.82
     - -2.05
     - 113.1
     - 73.5
     - 7.3, 7.4
     - 46.50
   * - ss_cold_bcs
     - -0.781
     - 0.95
     - -1.93
     - 97.9
     - 67.2
     - 8.7, 9.0
     - 40.00
   * - ff_hot_wcs
     - -1.344
     - 0.38
     - -2.51
     - 245.2
     - 63.7
     - 4.7, 4.7
     - 40.00

The slowest decision is 300.5 ns at sf_hot, 99.5 ns inside the limit. At sf_hot, ff_low_hot and
ff_hot_wcs the decision above the threshold takes 245 to 300 ns, against 90 to 128 ns at the other
crossings, and almost all of it is preamplifier settling (240 to 294 ns). These three corners have the
most negative thresholds (-1.03 to -1.34 mV) and the smallest settled output above the threshold (0.38 to
0.78 mV, against 0.82 to 1.01 mV elsewhere).

Comparator noise
----------------

The comparator_noise row (450 uV, stretch 310 uV) is set at tt, ss_cold and ff_hot in CI and is applied
here to every crossing. The preamplifier and latch columns are the two terms of the estimate, both
referred to the comparator input. The integration window was the same at both common modes to within
0.01 ns.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Window (ns)
     - Preamplifier 0.45 V (uV)
     - Preamplifier 0.05 V (uV)
     - Latch 0.45 V (uV)
     - Latch 0.05 V (uV)
     - Total 0.45 V (uV)
     - Total 0.05 V (uV)
   * - ss_hot
     - 3.20
     - 192.7
     - 194.8
     - 181.7
     - 184.6
     - 264.9
     - 268.4
   * - ff_low_hot
     - 1.73
     - 195.3
     - 199.0
     - 212.4
     - 217.6
     - 288.5
     - 294.9
   * - sf_cold
     - 2.21
     - 173.5
     - 177.8
     - 167.0
     - 172.3
     - 240.8
     - 247.6
   * - sf_hot
     - 2.15
     - 190.5
     - 202.5
     - 198.2
     - 215.0
     - 274.9
     - 295.3
   * - fs_cold
     - 2.53
     - 176.7
     - 178.0
     - 164.9
     - 166.5
     - 241.6
     - 243.7
   * - fs_hot
     - 2.48
     - 196.6
     - 197.3
     - 195.8
     - 197.0
     - 277.4
     - 278.9
   * - ss_cold_bcs
     - 3.12
     - 177.5
     - 179.2
     - 157.1
     - 159.1
     - 237.0
     - 239.6
   * - ff_hot_wcs
     - 1.24
     - 191.1
     - 193.5
     - 215.6
     - 219.0
     - 288.1
     - 292.2

The highest estimate is 295.3 uV at sf_hot and 0.05 V, 14.7 uV inside the stretch row and 154.7 uV inside
the main row.

Gain against common mode
~~~~~~~~~~~~~~~~~~~~~~~~

comparator_noise also prints the preamplifier's gain at both common modes. This is the check of review
case R3, which asks whether the input pair keeps its gain at 0.05 V, where the LSBs are decided. The gain
has no limit of its own, and the offset_shift row that covers R3 runs in the calibration bench, which is
not part of the crossings.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Gain at 0.45 V
     - Gain at 0.05 V
     - Drop (%)
   * - ss_hot
     - 1.4457
     - 1.4229
     - 1.58
   * - ff_low_hot
     - 1.4221
     - 1.3875
     - 2.44
   * - sf_cold
     - 1.4276
     - 1.3830
     - 3.13
   * - sf_hot
     - 1.4481
     - 1.3346
     - 7.84
   * - fs_cold
     - 1.4018
     - 1.3880
     - 0.98
   * - fs_hot
     - 1.4207
     - 1.4116
     - 0.64
   * - ss_cold_bcs
     - 1.4286
     - 1.4104
     - 1.28
   * - ff_hot_wcs
     - 1.4305
     - 1.4082
     - 1.56

The pair loses most gain at sf_hot (7.84%) and sf_cold (3.13%). signoff/pending gives a gain move of
1.3% at sf, 70 C and at ff, 1.08 V, 70 C, while the extracted comparator drops 7.84% and 2.44% at those
two corners.

Latch hold
----------

The latch_hold row allows no decision lost or flipped during the latch reset over four clocks of
alternating 1 mV inputs. It is set at tt, ss_cold and ff_hot in CI.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Errors
     - Decisions
   * - ss_hot
     - 0
     - 4
   * - ff_low_hot
     - 0
     - 4
   * - sf_cold
     - 0
     - 4
   * - sf_hot
     - 0
     - 4
   * - fs_cold
     - 0
     - 4
   * - fs_hot
     - 0
     - 4
   * - ss_cold_bcs
     - 0
     - 4
   * - ff_hot_wcs
     - 0
     - 4

Sample and hold
---------------

The hold_droop row allows 0.4 mV of differential droop over the 16 us hold, and the array_gain row asks
for at least 0.9. Both are set at tt, ss_cold and ff_hot in CI.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Hold droop (mV)
     - Array gain
     - Track error (uV)
   * - ss_hot
     - 0.036
     - 0.935
     - 0.21
   * - ff_low_hot
     - 0.022
     - 0.927
     - 0.07
   * - sf_cold
     - 0.011
     - 0.932
     - 0.35
   * - sf_hot
     - 0.034
     - 0.932
     - 0.36
   * - fs_cold
     - 0.024
     - 0.932
     - 0.10
   * - fs_hot
     - 0.006
     - 0.932
     - 0.25
   * - ss_cold_bcs
     - 0.043
     - 0.927
     - 0.58
   * - ff_hot_wcs
     - 0.038
     - 0.936
     - 0.19

Review case R5 asks for the hold droop at ff, 1.08 V, 70 C with bcs capacitors (ff_low_hot). It reads
0.022 mV there, against 0.4 mV. The largest droop is 0.043 mV at ss_cold_bcs and the smallest array gain
0.927 at ff_low_hot.

Run time
--------

The run took 61.5 minutes of wall time with three parallel jobs on eight cores, which other jobs were
using at the same time. A decision run took 14 to 21 minutes, and every other run 1 to 4 minutes. The
32 runs add up to about 183 minutes.
