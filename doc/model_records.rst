Model records
=============

The records below are too long for CI, so they run on the real-number model (rtl/rotsar_model.sv) with the
parameters that the model bench takes from the block runs of each corner. `make model-records` runs the
model bench at the three CI corners and then rotsar/model_records.py in each run folder: a coherent
spectrum of 16384 points at -1 dBFS of the model's full scale (4093 cycles), and a code-density test of
65536 points of a sine overdriven to 1.02 of full scale (16381 cycles, 64 hits a code on average). Both
runs have the comparator's noise and kT/C noise on, from fixed seeds. The comparator's noise is the
estimate from .noise.

The figures come from rotsar/model_records.py on the run folders of `signoff sim signoff/rotsar.toml model`
of 2026-12-26 (tt, ss_cold and ff_hot, on the drawing with the latch rows mirrored).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR, 16384 points
     - 58.91 dB
     - 59.15 dB
     - 58.73 dB
   * - SFDR
     - 71.9 dB
     - 71.8 dB
     - 73.4 dB
   * - ENOB
     - 9.49
     - 9.53
     - 9.46
   * - DNL, largest and smallest
     - +0.24 / -0.50 LSB
     - +0.19 / -0.52 LSB
     - +0.23 / -0.50 LSB
   * - INL, largest and smallest
     - +0.39 / -0.41 LSB
     - +0.38 / -0.43 LSB
     - +0.37 / -0.33 LSB
   * - missing codes
     - 0
     - 0
     - 0

- The smallest DNL is that of code 512, just above mid scale. The MSB is decided on the sampled plates alone, and the
  two arrays' MSB groups differ by 0.4 mV in their steps (0.4686 and 0.4690 of vref at tt), so that code
  is short by about half an LSB.
- The model holds no capacitor mismatch (the weights are those of the nominal netlist), so these records
  say nothing of the arrays' matching. The sampling switch's charge and the plates' kick during a
  conversion are left out as well (doc/design_notes.rst, Model and logic).
- No record failed.
