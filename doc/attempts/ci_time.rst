CI time
=======

CI has 120 minutes, and a later machine may have only two cores, so the whole `.ci/run` must stay within
200 CPU-minutes. Every locked row runs in CI with its samples and corners, and none of them is eased here.
The cost is the sum of one-core ngspice and Icarus runs, so it is counted in CPU-minutes, not in wall time
on eight cores.

Where the time goes
-------------------

The landed tree before this work (80853e1) cost about 454 CPU-minutes in the clean-clone CI run of
2026-12-26 started at 01:51 UTC (doc/design_notes.rst, Run times). The two mismatch benches held 304 of
them. The profile below was taken with ngspice's rusage on single runs at tt, sample 1, with five to ten
other runs on the machine, so absolute times are about 1.3 times those of a quiet core.

- One threshold trial (comparator_offset, 1.75 us of transient): parsing the deck takes 1.2 s once per
  process. Each trial's operating point takes 326 Newton iterations (0.45 s), of which 101 are a plain
  Newton attempt that always fails before dynamic gmin stepping. The transient takes 687 timepoints (193 of
  them rejected) and 2473 iterations (3.8 s). About 150 timepoints fall on each of the three events (the
  preset decision, the reset with the input step, the trial decision) and 75 between them. Device
  evaluation takes 90% of the time (1112 equations, 283 extracted MOS and 52 kit MOS in the bias and the
  buffers).
- The calibration's start-up transient takes 14123 timepoints (3434 rejected) and 43777 iterations, 70 s
  of CPU, about 640 timepoints a clock period. The deck holds the engine's XSPICE bridges, so ngspice cuts
  trtol to 1 for the whole circuit. Its 14 threshold trials took about 52 s.
- The decision deck runs 27 transients. The 16 trials of the shortest-latch-delay search, at a 0.5 ns
  step limit, held about 77,000 of its 97,000 minimum steps.
- The conversion deck takes 76,601 timepoints over 200 us at tt, at a 10 ns step limit and trtol 1.

Attempt 1: cuts that keep every figure
--------------------------------------

These cuts are in the tree:

- Threshold windows on the wide search's grid. comparator_offset searches the top and bottom codes within
  +-8 mV of the found offset shifted by -31 and +31 mV (4 trials each in place of 6), so 15 trials in place
  of 19. The calibration bench searches its residual within +-2 mV (6 trials) and the 0.05 V threshold
  within +-0.25 mV of the 0.45 V result (3 trials), 9 in place of 14. The model's 0.05 V offset search
  follows its 0.45 V result within +-0.5 mV (3 trials in place of 7). Each window's ends lie on the grid
  that the wide search visits, and a threshold outside its window is searched again over +-64 mV.
- The calibration bench prints the transistor sizes for its mismatch check from the threshold deck's first
  operating point, not from a process of its own, and its transient stops 0.6 periods after cal_done in
  place of 1.5.
- `.options noopiter` in the threshold deck, which skips the plain Newton attempt before gmin stepping.
- The decision deck's shortest-delay trials at the 2 ns step limit of its threshold trials. Its decisions
  keep the 0.5 ns limit.
- A 50 ns step limit in the model's two array decks in place of 10 ns.
- `set xtrtol=7` in idle_power, the one deck with XSPICE devices in which the engine makes no decision.
- agreement runs no comparator_noise deck, because its model runs noiseless.

The same samples were run before (tree 80853e1) and after with `signoff sim` on a shared 8-core machine.
The runs of comparator_offset and calibration below held xtrtol 7 in the calibration transient as well,
which was later taken out again (below), so the calibration figures here are those of that run:

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Bench
     - Samples
     - Before and after
   * - comparator_offset
     - 1 to 6 at tt, ss_cold and ff_hot
     - every offset, top and bottom threshold and span identical
   * - calibration
     - 1 to 6 at tt, ss_cold and ff_hot
     - with xtrtol 7 in the transient, 17 of 18 samples identical in trim code and both thresholds, tt
       sample 3 from code 32 to 31. The threshold searches alone (windows, size check, noopiter) left
       every threshold of the trim codes found identical
   * - decision
     - ss_cold
     - threshold, both decision times (82.897 and 84.628 ns) and shortest latch delay (36.75 ns)
       identical
   * - model, agreement
     - tt
     - every model parameter, the SNDR (58.903 dB), the search statistics and the largest code
       difference (1 LSB) identical
   * - model with the 50 ns step limit in its array decks
     - tt, ss_cold, ff_hot
     - SNDR 58.903 to 58.904, 59.112 to 59.123 and 58.792 to 58.789 dB, full scale and plate capacitance
       within 0.02%, offsets, trim step, noise, decision time and search statistics identical
   * - idle_power
     - tt
     - 0.24194 uW before and after

Paired runs of one sample at tt, before and after in turn, two of each (whole-process CPU time, median):
comparator_offset 83.5 s before and 61.9 s after (0.74), calibration 142.6 s before and 84.9 s after
(0.60, with xtrtol 7 in the transient, which gave about 25 s of it).

xtrtol 7 was tried in the calibration and conversion decks too, as the review had measured it, and taken
out again:

- tt sample 3 of calibration sits on the 31/32 carry. Its offset lies within one search step (62.5 uV) of
  the middle of the carry, so the residual is 0.5312 mV at either code. The same transient with xtrtol at
  1, 2, 3, 5 and 7 gave the codes 32, 32, 31, 32 and 31, and with trtol 1 and reltol 3e-5 it gave 32.
- In the clean-clone CI run of 2026-12-26 started at 10:57 UTC, which held xtrtol 7, ss_cold sample 27
  ended at code 32 with a residual of 0.9062 mV. The same sample with trtol 1 ends at code 31 with
  0.4063 mV, so the largest residual at ss_cold went from 0.47 to 0.91 mV.
- In the conversion deck (with the 50 ns step limit there as well) every code, trim code and full scale of
  tt, ss_cold, ff_hot and the three mismatch samples stayed the same, and the analog power moved by
  -0.15%, -0.20% and -0.12% at the corners. Mismatch sample 2 drew 1.2% more (1.7194 uW with xtrtol 7
  alone, 1.7180 uW with the step limit as well, against 1.6990 uW). The extra energy sits 12.5 us into its
  third and fourth conversions, 2.7 uW from a latch clock fall to the next rise, which is what a latch
  that stays undecided draws while valid holds the preamplifier on (latch_regeneration in
  signoff/pending). The bench saves neither valid nor the latch nodes, so this was read from the supply
  power alone.

A trim code that moves with the step control is a figure that moves, so the calibration and conversion
decks keep trtol 1. The conversion's step limit was tried only together with xtrtol and went with it.

Attempt 2: looser tolerances
----------------------------

The threshold trials are sensitive to the integration error, so tolerances were tried on one whole
comparator_offset search (tt sample 1, thresholds 2.4375, -28.5 and 34.5 mV):

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Setting
     - CPU
     - Thresholds
   * - reltol 1e-4 (as signed off)
     - 77 s
     - 2.4375, -28.5, 34.5 mV
   * - reltol 1e-3
     - 44 s
     - no decision at 2 mV, -26.5, 34.5 mV
   * - reltol 3e-4
     - 59 s
     - 2.5625, -27.5, 34.5 mV
   * - trtol 20
     - 62 s
     - 2.3125, -28.5, 34.5 mV
   * - trtol 40
     - 52 s
     - no decision in any of the three searches

trtol 20 in the threshold deck was then run on the 18 samples of each mismatch bench above. It cut a
comparator_offset sample from about 80 to 52 s and a calibration sample from about 120 to 85 s, but it
moved figures of 10 of the 18 comparator_offset samples and the residuals of 8 of the 15 calibration
samples that finished, several of them by two or three search steps (ss_cold sample 4 offset -0.9375 to
-0.5625 mV, tt sample 6 residual 0.1562 to -0.0312 mV). A 20 ns step limit on the decision deck's
threshold trials moved its threshold from -0.406 to +0.031 mV, seven search steps. reltol 1e-3 in the calibration transient changed sample 1's trim code from 35 to 37. None of
these was taken.

The thresholds therefore carry a numerical uncertainty of a few search steps, which the step control of
the signed-off settings hides. The figures are compared here against the same settings, as the rows are.

Attempt 3: the preset decided in the operating point
----------------------------------------------------

Each trial spends about a third of its time on the preset decision. With the latch clock low from the
start, the operating point already holds a decided latch, so the trial begins in the state that a preset
decision leaves. On tt sample 1 this gave the same thresholds in 19% less time. Over the 36 runs above, 27
failed because the operating point had settled the latch the wrong way for the preset's sign. It was not
taken.

ngspice's snsave and snload were not tried. snload sources the circuit again, about 1.2 s a trial against
the 1.6 s that the shared start saves, its source marks it experimental, and snsave refuses decks with
XSPICE devices.

Fewer extracted devices were not tried either. The tail's 54 fingers keep the bias diode's 0.4 um width,
because a wider finger gives 25 to 45% less current per um over the corners (doc/design_notes.rst, The drawn
comparator). The 80 trim unit fingers set the trim DAC's matching, which the fix of R23 (doc/design_review.rst)
redraws. A redrawn cell also draws other mismatch samples, because ngspice draws mismatch instance by
instance in netlist order, so no before-and-after on the same samples would be possible.

Earlier runs
------------

Before the budget was set in CPU-minutes, the aim was 30 minutes of wall time on 8 cores:

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Tree
     - What changed
     - Whole CI run on 8 cores
   * - first drawing of the comparator
     - 557 extracted transistors, a comparator_offset sample about 6.3 minutes
     - not finished after 62 minutes
   * - the comparator redrawn for simulation cost
     - 287 devices, tail of 54 fingers, trim DAC in segments, one trial 4.2 s in place of 8 s
     - 3457 s (2026-12-25)
   * - fewer trials and lighter decks
     - threshold searches start in a working comparator's window (19 in place of 24 trials, 14 in place
       of 18), the array-line buffers left out of the calibration deck
     - 3823 s (2026-12-25)
   * - model, agreement and logic benches added
     - the model bench runs the decision deck without its shortest-delay search
     - 4219 s (started 01:51 UTC) and 4345 s (started 03:34 UTC), both 2026-12-26

Result
------

The clean-clone CI run of 2026-12-26 started at 12:07 UTC (`HOME=$(mktemp -d) bash .ci/run` on 8 cores,
the tree with every cut of attempt 1) took 4193 s and 483 CPU-minutes, the user and system time of
every process of the run by /usr/bin/time. The first clean-clone run of this work, started at 10:57 UTC
with xtrtol 7 in the calibration and conversion decks as well, took 3763 s and 403 CPU-minutes, with
other runs on the machine for its first 25 minutes. The per-bench table of the 12:07 run is in
doc/design_notes.rst (Run times).

The same machine runs slower in CI than the machine of the run of 01:51 UTC did: the conversion deck,
unchanged, took 777 to 978 s a run against 716 s there. The paired runs above are the fair comparison,
and by them the cuts save a quarter of comparator_offset (83.5 to 61.9 s a sample), about 40% of the
calibration's threshold searches (9 trials in place of 14 and one process fewer) and more than half of the
decision deck (552 to 244 s at ss_cold, both with other runs on the machine).

The budget of 200 CPU-minutes is not met. comparator_offset and calibration alone take 278
CPU-minutes. A comparator_offset sample now makes 15 trials and a calibration sample an 18-cycle start-up
search and 9 trials, about 57 comparator decisions for the two. Each decision costs about 150 timepoints of
a 1112-equation circuit, and every cheaper setting tried moved thresholds or trim codes. Reaching 200
CPU-minutes would take fewer samples, corners or search resolution, or a cheaper comparator drive, and
none of these is done. ci_time stays in signoff/pending with this figure.

Later change
------------

The conversion bench now gives the model's agreement from its own run, so the conversion transient runs
once a corner and the agreement bench is gone. In the clean-clone CI run of 2026-12-27 started at 02:32
UTC, which also held the start-up search one cycle longer, the six conversion runs took 109 CPU-minutes
(1338, 1264 and 1128 s for the nominal runs with the model at tt, ss_cold and ff_hot, 934 to 959 s for
the mismatch samples) against 156 for the conversion and agreement benches in the run of 12:07 UTC. The
whole run took 4005 s and 420 CPU-minutes. comparator_offset and calibration took 265 CPU-minutes, so the
budget is still not met.
