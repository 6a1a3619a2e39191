Crossings
=========

These runs were made on the present drawing of the comparator, in which the latch rows are drawn mirrored,
by make crossings on 2026-12-26, started at 09:26 UTC. The runs on the drawing before the mirroring
(2026-12-25) and on the first drawing are in this file's history.

CI judges the converter at tt, ss_cold and ff_hot, where the slow and fast corners sit at their own ends
of the supply and temperature ranges. The crossings are other combinations of those ranges: ss at 70 C
with either supply, ff at 1.08 V and 70 C and at 1.32 V and 0 C, sf and fs at 1.08 V and both
temperatures, and the two CI extremes with the passives at the other extreme. sf and fs were not run at
1.32 V. The shortest bench of each block ran at every crossing, outside CI:

.. code-block:: text

   signoff sim signoff/records/crossings.toml sample_hold latch_hold comparator_noise decision \
       --corner ss_hot,ff_low_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_bcs,ff_hot_wcs,ss_high_hot,ff_high_cold \
       --samples 0 -j 3 --out build/crossings

This is the command of `make crossings` with three parallel jobs instead of four, because the machine was
shared with other work. The comparator benches run on the netlist that Magic extracts from the drawn cell,
except for the latch's noise in comparator_noise, which comes from a schematic copy of the latch front end.
The bias, the sampling switches, the arrays and the kit's standard cells are simulated from their
schematics, which is why signoff marks each row as met on the schematic. A signoff sim run is not a
sign-off. No mismatch samples were drawn. The reference is 0.8 V and the input common mode 0.45 V at
every corner.

Every printed figure meets its limit at every crossing, and all 40 runs finished without an error. No
row was missed. The summary is in build/crossings.log and each run's own log in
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
   * - ss_high_hot
     - ss
     - 1.32 V
     - 70 C
     - wcs
   * - ff_high_cold
     - ff
     - 1.32 V
     - 0 C
     - bcs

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
     - -0.531
     - 1.43
     - -1.52
     - 95.9
     - 93.8
     - 9.7, 9.6
     - 43.25
   * - ff_low_hot
     - -0.531
     - 1.40
     - -1.50
     - 67.5
     - 82.4
     - 6.1, 6.1
     - 30.25
   * - sf_cold
     - -0.469
     - 1.37
     - -1.44
     - 68.6
     - 79.1
     - 7.0, 6.9
     - 33.50
   * - sf_hot
     - -0.531
     - 1.43
     - -1.52
     - 76.3
     - 88.4
     - 7.3, 7.2
     - 33.50
   * - fs_cold
     - -0.406
     - 1.43
     - -1.34
     - 70.0
     - 81.6
     - 7.3, 7.2
     - 30.25
   * - fs_hot
     - -0.531
     - 1.40
     - -1.49
     - 78.8
     - 86.0
     - 7.7, 7.6
     - 33.50
   * - ss_cold_bcs
     - -0.406
     - 1.46
     - -1.37
     - 77.0
     - 83.6
     - 9.3, 9.2
     - 33.50
   * - ff_hot_wcs
     - -0.594
     - 1.31
     - -1.60
     - 63.7
     - 70.8
     - 4.9, 4.9
     - 23.75
   * - ss_high_hot
     - -0.531
     - 1.44
     - -1.54
     - 73.0
     - 75.1
     - 6.3, 6.3
     - 30.25
   * - ff_high_cold
     - -0.469
     - 1.35
     - -1.43
     - 55.2
     - 68.1
     - 4.1, 4.1
     - 33.50

The slowest decision is 95.9 ns at ss_hot, 304 ns inside the limit, and the row printed all 20 values
(55.2 to 95.9 ns). The preamplifier settled with the right sign in every case. At ff_hot_wcs, where the
drawing before the mirroring left the preamplifier at -0.054 mV 1 mV above the threshold, the threshold
is now -0.594 mV and both signs are decided. Every figure there is that of the lone decision run at that
corner on this drawing.

The thresholds lie between -0.41 and -0.59 mV, against -0.84 to -1.53 mV before the mirroring. In this
run the deck's shortest-delay trials used a 2 ns step limit, where the earlier runs used 0.5 ns, and the
column reads 23.75 to 43.25 ns against 49.75 to 56.25 ns before. The effect of the step limit and that of
the drawing on this column were not separated.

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
     - 3.30
     - 200.7
     - 202.7
     - 176.7
     - 179.3
     - 267.4
     - 270.6
   * - ff_low_hot
     - 1.78
     - 208.9
     - 212.7
     - 206.1
     - 211.2
     - 293.5
     - 299.8
   * - sf_cold
     - 2.26
     - 188.2
     - 192.2
     - 167.9
     - 172.4
     - 252.2
     - 258.2
   * - sf_hot
     - 2.22
     - 203.2
     - 216.2
     - 192.4
     - 209.7
     - 279.8
     - 301.2
   * - fs_cold
     - 2.59
     - 189.7
     - 190.5
     - 165.4
     - 166.3
     - 251.7
     - 252.8
   * - fs_hot
     - 2.56
     - 206.0
     - 206.5
     - 190.3
     - 191.1
     - 280.4
     - 281.4
   * - ss_cold_bcs
     - 3.19
     - 191.7
     - 192.8
     - 157.1
     - 158.3
     - 247.8
     - 249.5
   * - ff_hot_wcs
     - 1.27
     - 200.1
     - 202.5
     - 209.2
     - 212.5
     - 289.5
     - 293.5
   * - ss_high_hot
     - 1.84
     - 199.1
     - 200.5
     - 190.4
     - 192.3
     - 275.5
     - 277.8
   * - ff_high_cold
     - 1.11
     - 192.8
     - 195.3
     - 194.6
     - 197.6
     - 273.9
     - 277.8

The highest estimate is 301.2 uV at sf_hot and 0.05 V, 8.8 uV inside the stretch row and 148.8 uV inside
the main row. The two new crossings at 1.32 V reach 277.8 uV.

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
   * - ss_high_hot
     - 1.485
     - 1.470
     - 1.00
   * - ff_high_cold
     - 1.384
     - 1.363
     - 1.52

The pair loses most gain at sf_hot (8.27%) and sf_cold (2.64%). At the eight earlier crossings the gains
are the same as in the run before the mirroring. signoff/pending lists the headroom (pair_headroom).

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
     - 0.031
     - 0
   * - ff_low_hot
     - -0.031
     - 0
   * - sf_cold
     - 0.031
     - 0
   * - sf_hot
     - -0.031
     - 0
   * - fs_cold
     - 0.031
     - 0
   * - fs_hot
     - 0.031
     - 0
   * - ss_cold_bcs
     - -0.031
     - 0
   * - ff_hot_wcs
     - -0.031
     - 0
   * - ss_high_hot
     - 0.031
     - 0
   * - ff_high_cold
     - -0.031
     - 0

Every threshold lies in one of the two 0.0625 mV search steps next to zero, where the drawing before the
mirroring gave -0.47 to -1.03 mV.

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
     - 0.44
   * - fs_cold
     - 0.026
     - 0.939
     - 0.09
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
   * - ss_high_hot
     - 0.035
     - 0.943
     - 0.023
   * - ff_high_cold
     - 0.017
     - 0.936
     - 0.005

Review case R5 asks for the hold droop at ff, 1.08 V, 70 C with bcs capacitors (ff_low_hot). It reads
0.007 mV there, against 0.4 mV. The largest droop is 0.044 mV at ss_cold_bcs and the smallest array gain
0.934 at ff_low_hot.

Run time
--------

The run took 24.0 minutes of wall time with three parallel jobs on eight cores, which other simulations
were using at the same time (load average about 10 to 14). A decision run took 3.7 to 4.6 minutes, a
sample_hold run 68 to 78 s and every other run 41 to 52 s.
