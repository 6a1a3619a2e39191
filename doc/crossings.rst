Crossings
=========

These runs were made on the present drawing of the comparator (287 transistors) on 2026-12-25. The same
runs on the first drawing (557 transistors) had met every row at every crossing; they are in this file's
history.

CI judges the converter at tt, ss_cold and ff_hot, where the slow and fast corners sit at their own ends
of the supply and temperature ranges. The crossings are the remaining combinations of those ranges, with
ss at 70 C, ff at 1.08 V, sf and fs at both temperatures and the passives at the other extreme. The
shortest bench of each block ran at every crossing on 2026-12-25, outside CI:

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

Every printed figure meets its limit at every crossing, and every run finished. At ff_hot_wcs the decision
deck printed only the decision 1 mV below the threshold (see Decision time); the deck now fails in that case.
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
shortest delay is the shortest clock fall after the start that still gives the right decision. Neither the
threshold nor the shortest delay has a limit.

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
     - -1.031
     - 0.69
     - -2.25
     - 104.1
     - 90.9
     - 9.2, 9.0
     - 56.25
   * - ff_low_hot
     - -1.344
     - 0.22
     - -2.67
     - 62.6
     - 74.3
     - 5.8, 5.8
     - 53.00
   * - sf_cold
     - -0.969
     - 0.67
     - -2.15
     - 67.9
     - 74.3
     - 6.6, 6.4
     - 49.75
   * - sf_hot
     - -1.156
     - 0.51
     - -2.44
     - 77.0
     - 80.6
     - 6.9, 6.8
     - 53.00
   * - fs_cold
     - -0.969
     - 0.65
     - -2.12
     - 68.0
     - 76.5
     - 6.9, 6.7
     - 49.75
   * - fs_hot
     - -1.156
     - 0.50
     - -2.39
     - 81.3
     - 81.5
     - 7.3, 7.2
     - 56.25
   * - ss_cold_bcs
     - -0.844
     - 0.84
     - -1.99
     - 78.1
     - 79.6
     - 8.8, 8.7
     - 49.75
   * - ff_hot_wcs
     - -1.531
     - -0.05 (wrong sign)
     - -2.97
     - none
     - 64.7
     - 4.6
     - 49.75

The slowest decision is 104.1 ns at ss_hot, 296 ns inside the limit. At ff_hot_wcs the preamplifier settled
at -0.054 mV 1 mV above the threshold, the wrong sign, so the deck gave no decision time for that sign
(make crossings printed 15 values and marked the row as met). The latch's wiring put the comparator's
nominal threshold at -1.53 mV there, so at the threshold the preamplifier's output sat at about -1.5 mV and
1 mV above it was still below zero (doc/design_notes.rst). The deck now ends with an error in this case.
With the latch rows drawn mirrored, the decision deck alone at ff_hot_wcs finds a threshold of -0.594 mV,
the preamplifier settles at +1.31 and -1.60 mV, and the decision takes 63.7 and 70.8 ns (signoff sim
decision --corner ff_hot_wcs, 2026-12-26). The other crossings were not run again on that drawing.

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
     - 3.23
     - 200.8
     - 202.7
     - 178.3
     - 180.9
     - 268.5
     - 271.7
   * - ff_low_hot
     - 1.73
     - 208.9
     - 212.7
     - 208.9
     - 214.1
     - 295.4
     - 301.8
   * - sf_cold
     - 2.21
     - 188.3
     - 192.2
     - 169.7
     - 174.3
     - 253.5
     - 259.4
   * - sf_hot
     - 2.17
     - 203.2
     - 216.3
     - 194.8
     - 212.4
     - 281.5
     - 303.1
   * - fs_cold
     - 2.53
     - 189.8
     - 190.5
     - 166.9
     - 167.8
     - 252.7
     - 253.9
   * - fs_hot
     - 2.50
     - 206.0
     - 206.5
     - 192.3
     - 193.2
     - 281.9
     - 282.8
   * - ss_cold_bcs
     - 3.12
     - 191.7
     - 192.8
     - 158.6
     - 159.8
     - 248.8
     - 250.5
   * - ff_hot_wcs
     - 1.24
     - 200.1
     - 202.5
     - 211.9
     - 215.1
     - 291.5
     - 295.5

The highest estimate is 303.1 uV at sf_hot and 0.05 V, 6.9 uV inside the stretch row and 146.9 uV inside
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
     - 1.471
     - 1.449
     - 1.49
   * - ff_low_hot
     - 1.444
     - 1.409
     - 2.43
   * - sf_cold
     - 1.404
     - 1.367
     - 2.64
   * - sf_hot
     - 1.471
     - 1.349
     - 8.27
   * - fs_cold
     - 1.383
     - 1.376
     - 0.56
   * - fs_hot
     - 1.444
     - 1.437
     - 0.47
   * - ss_cold_bcs
     - 1.413
     - 1.401
     - 0.83
   * - ff_hot_wcs
     - 1.454
     - 1.432
     - 1.52

The pair loses most gain at sf_hot (8.27%) and sf_cold (2.64%); signoff/pending lists the headroom
(pair_headroom).

Latch hold
----------

The latch_hold row allows no decision lost or flipped during the latch reset over four clocks of inputs
1 mV either side of the threshold, which the deck searches first. It is set at tt, ss_cold and ff_hot in
CI. Each corner gave 4 decisions and no error.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Threshold (mV)
     - Errors
   * - ss_hot
     - -0.469
     - 0
   * - ff_low_hot
     - -0.781
     - 0
   * - sf_cold
     - -0.594
     - 0
   * - sf_hot
     - -0.656
     - 0
   * - fs_cold
     - -0.594
     - 0
   * - fs_hot
     - -0.656
     - 0
   * - ss_cold_bcs
     - -0.531
     - 0
   * - ff_hot_wcs
     - -1.031
     - 0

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
     - 0.035
     - 0.942
     - 0.19
   * - ff_low_hot
     - 0.007
     - 0.934
     - 0.08
   * - sf_cold
     - 0.015
     - 0.938
     - 0.34
   * - sf_hot
     - 0.027
     - 0.938
     - 0.43
   * - fs_cold
     - 0.027
     - 0.939
     - 0.08
   * - fs_hot
     - 0.003
     - 0.938
     - 0.24
   * - ss_cold_bcs
     - 0.044
     - 0.935
     - 0.50
   * - ff_hot_wcs
     - 0.023
     - 0.942
     - 0.20

Review case R5 asks for the hold droop at ff, 1.08 V, 70 C with bcs capacitors (ff_low_hot). It reads
0.007 mV there, against 0.4 mV. The largest droop is 0.044 mV at ss_cold_bcs and the smallest array gain
0.934 at ff_low_hot.

Run time
--------

The run took 37.9 minutes of wall time with three parallel jobs on eight cores, which a CI run was using
at the same time. A decision run took 9.5 to 10.9 minutes, and every other run 1 to 2 minutes.
