Latch regeneration at ss_cold
=============================

At ss_cold the latch can settle with both decide nodes at about 0.41 V when its input lies within 62.5 uV
of its threshold (calibration sample 3 in the clean-clone CI run of 2026-12-25), and cmp then keeps the
previous decision. The threshold searches count such a trial as the threshold where it lies alone and
between the decided inputs (doc/design_notes.rst, Benches). The latch itself has not been changed.

A signoff sim run of conversion mismatch sample 2 at tt with xtrtol 7 (2026-12-26) points to the same
at tt. 12.5 us into its third and fourth conversions the analog supply drew about 2.7 uW more from a latch
clock fall to the next rise, which is what an undecided latch draws while valid holds the preamplifier on.
The codes came out the same, and the same run with trtol 1 showed no such step. The bench saves neither
valid nor the latch nodes, so this was read from the supply power alone (doc/attempts/ci_time.rst).
