Latch regeneration at ss_cold
=============================

At ss_cold the latch can settle with both decide nodes at about 0.41 V when its input lies within 62.5 uV
of its threshold (calibration sample 3 in the clean-clone CI run of 2026-12-25), and cmp then keeps the
previous decision. The threshold searches count such a trial as the threshold where it lies alone and
between the decided inputs (doc/design_notes.rst, Benches). The latch itself has not been changed.
