CI time
=======

The specification aims CI at 30 minutes and the plan budgets 25 to 30 minutes on 8 cores. Every locked row
runs in CI. The 90 mismatch samples of comparator_offset (about 73 s each) and the 90 of calibration
(about 125 s each) take about 5 hours of one core, 37 minutes of 8 cores before any other bench, so the
aim cannot be met without making each sample cheaper.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Attempt
     - What changed
     - Whole CI run on 8 cores
   * - first drawing of the comparator
     - 557 extracted transistors, a comparator_offset sample about 6.3 minutes
     - not finished after 62 minutes
   * - the comparator redrawn for simulation cost
     - 287 transistors, tail of 54 fingers, trim DAC in segments, one trial 4.2 s in place of 8 s
     - 3457 s (2026-12-25)
   * - fewer trials and lighter decks
     - threshold searches start in a working comparator's window (19 in place of 24 trials, 14 in place
       of 18), the array-line buffers left out of the calibration deck
     - 3823 s (2026-12-25)
   * - model, agreement and logic benches added
     - the model bench runs the decision deck without its shortest-delay search (about a third of its
       time), and the longest benches are listed first so they start first
     - 4219 s (clean-clone CI run of 2026-12-26 started at 01:51 UTC, before the reordering), 4345 s
       (the run started at 03:34 UTC, after it)

signoff did not start the agreement runs before the mismatch samples after the reordering, so the order
of the benches in the configuration does not set the order of the runs.

The CPU time of each bench is in doc/design_notes.rst (Run times).
