Design review
=============

The plan was reviewed before any design work by reading it against the specification and working concrete
cases by hand. A second reading of the plan added the cases C1 to C3. Every case below held for the plan as
written, and the plan or the design now carries its fix. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS-input StrongARM resets both outputs low, so a NAND SR latch drives cmp and its complement high in
       every reset phase and the engine's capture races the reset.
     - breaks decision time and the conversion
     - NOR SR latch, which holds at (0,0)
     - latch_hold bench (four clocks of inputs 1 mV either side of the threshold, cmp held through each reset),
       row latch_hold
   * - R2
     - The trim current flows through the diode loads, so the preamplifier gain is 1.5 and its noise at ff_hot
       with 50 fF per output is 400 to 445 uV.
     - breaks preamp_noise at ff_hot
     - at least 100 fF on each output, budgets redone with 0.66 uA a load
     - preamp_noise at tt and ff_hot, printing dc_gain beside noise_uv
   * - R3
     - With the pair's well on its source, the pair leaves saturation near 0.07 V common mode, where the LSBs
       are decided, and the offset moves by about 3 mV.
     - breaks the residual offset in conversion
     - n-well of the pair on avdd
     - calibration bench at 0.45 V and 0.05 V, row offset_shift; the corner crossings add gain against common
       mode at five process corners
   * - R4
     - A binary search keeps the last code below the offset, so the residual spans a whole trim step.
     - can break offset_after_calibration
     - one half unit on during the search only, so the search rounds
     - calibration at every CI corner; the logic bench's cases search_below_level_up and
       search_below_level_down, with the offset just below a trim level (logic_bench, clean-clone CI run of
       2026-12-26 started at 03:34 UTC)
   * - R5
     - A thin-oxide sampling switch and the input short leak up to several mV during the hold at ff_hot.
     - eats the conversion margin
     - thick-oxide bootstrapped switch, a short that closes only after sampling opens and is built for low
       leakage
     - sample_hold bench at ff_hot; the corners work adds ff at 1.08 V, 70 C with bcs capacitors and the
       equalisation run at ss_cold
   * - R6
     - cmp moves only when a decision differs from the stored one, so timing cmp can find no edge, and the sign
       is never checked.
     - decision_time has no true figure
     - time from the clock edge to the settled decision, each measured decision after a large one of the other
       sign, printed only where cmp ends at the expected level
     - decision bench
   * - R7
     - Summing avdd, vref and the ibias pin counts the bias twice, and a shared dvdd puts the buffers in the
       analog figure.
     - minor
     - analog power is avdd and vref only, dvdd on its own source
     - conversion bench; the idle run with the clock stopped and reset held
   * - R8
     - The printed optimum input length ignores the current ratio between pair and load and the trim term.
     - minor
     - L_in = L_load (A_vt,p / A_vt,n) sqrt(mu_p I_in / (mu_n I_load)), with a trim term
     - hand prediction printed beside the comparator_offset result
   * - R9
     - The CI time estimate left out fault reruns and the whole-converter transients.
     - minor
     - one sample and one converter corner timed before landing, faults aimed at short rows
     - run times in the design notes
   * - C1
     - Only the preamplifier's noise reaches a bench. The latch's integration noise, about 0.5 mV at the input at
       ff_hot for a 0.05 uW latch, would take the real SNDR to about 56.7 dB while the model row passes.
     - can break SNDR with the row met
     - the model adds the latch noise from .noise at its integration-phase bias, referred through the measured
       preamplifier gain, in power to the preamplifier noise
     - not built yet (model), listed in signoff/pending
   * - C2
     - Calibration runs at 0.45 V but the late bits are decided near 0.05 V, so a 0.9 mV residual plus a
       0.8 mV shift exceeds 1.5 mV with both budgets met, and no bench saw the shift.
     - can break offset_after_calibration in conversion
     - offset_after_cal_mv is the larger residual of 0.45 V and 0.05 V; the shift budget is cut to 0.6 mV as a
       row of our own
     - calibration bench, rows offset_after_calibration and offset_shift
   * - C3
     - The OR of two StrongARM outputs that rise together can assert valid on the plateau before the decision,
       which cuts off the preamplifier and stops the decision timer early.
     - breaks decision time and can flip a decision
     - valid only when one output is high and the other low, with gate thresholds clear of the plateau; the
       decision is timed to the later of valid and the last cmp transition
     - decision and latch_hold benches

Review of the first cut
-----------------------

The first cut was read netlist by netlist and bench by bench, with cases run on the comparator cells and on
the engine in Icarus. The circuits held every binding row, but several benches did not measure what their
rows claimed. A later reading of the revised plan added R17 to R21.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The decision bench let the preamplifier settle for 833 ns and timed only the latch (2.5 to 4.2 ns).
       Counted from the start of the comparison after a full-scale decision of the other sign, the first cut
       needed 378 ns at ss_cold, because the outputs kept the old decision while off and the source switches
       kicked vbp by 25 mV.
     - decision time read 100 times too good
     - tail and trim switches moved to the drain side, outputs equalised while off and for about 15 ns
       after the start, decision counted as R19 sets out
     - decision bench at ss_cold, printing latch_ns and shortest_delay_ns beside decision_ns
   * - R11
     - The code error came from a line through the two end codes, which removes offset with gain, so stuck,
       inverted, half-gain and offset converters all read 0 LSB, and a calibration that never acts passed.
     - the main rows could not fail
     - gain fitted alone against 511.5 + g v, slope checked against the nominal, a mismatch sample as a row
     - conversion rows, row conversion_mismatch, tests of the post script
   * - R12
     - The calibration bench tied both comparator inputs to one common mode through 1 kOhm, so a short that
       never closed still passed, and noise-free votes hid the residual under noise.
     - a calibration fault passed
     - search behind the sampling switches, the short and the array capacitance with 0.7 V of differential
       input held, its sign alternating between samples
     - calibration bench; the model bench runs the start-up search 30,000 times at each CI corner with that
       corner's comparator noise (clean-clone CI run of 2026-12-26 started at 03:34 UTC), and the logic bench has a noisy search
       with a fixed seed
   * - R13
     - The residual was taken with the latch clock and enables from ideal sources and a 48 ns off-time, not as
       the engine drives them.
     - eats the margin of offset_after_calibration
     - every threshold search drives latch_clk, pre_en and trim through sg13g2 buffers on dvdd, with the
       preamplifier off from each decision to the next clock rise
     - calibration and comparator_offset benches; the neighbour thresholds are a make target
   * - R14
     - The hand prediction of the offset sigma (2.1 mV) disagreed with the measurement (1.40 mV) and the
       mismatch coefficients were the kit's, not fitted.
     - sizing rule unverified
     - coefficients fitted from our own runs, prediction redone from them
     - mismatch_fit make target, doc/mismatch.rst
   * - R15
     - The idle bench held reset from time zero with the clock stopped, so the engine's outputs sat at the
       bridges' initial 0 V, a state the chip never has.
     - idle figure of the wrong state
     - a reset edge at power-up, and the run checks that sample and latch_clk sit at their reset levels
     - idle_power bench; the Icarus reset test logic_reset drives rst_n from 1 to 0 with the clock running
       and cmp and valid unknown (clean-clone CI run of 2026-12-26 started at 03:34 UTC)
   * - R16
     - Only the preamplifier's noise was measured, at 0.45 V, while the latch adds its integration noise and
       the LSBs are decided near 0.05 V.
     - SNDR margin unmeasured
     - comparator_noise bench at both common modes, integration capacitance added in the latch
     - rows comparator_noise and comparator_noise_stretch
   * - R17
     - Thresholds at the found code and both neighbours at two common modes, driven as in a conversion, would
       take CI past 30 minutes.
     - CI misses its time
     - neighbour thresholds moved to a make target, CPU time of each bench recorded
     - run times in doc/design_notes.rst
   * - R18
     - A best-code row would fail a correct DAC, whose 31/32 carry mismatch moves the boundary by about
       0.17 mV.
     - a gate that fails good designs
     - no best-code row, neighbour thresholds recorded once
     - make target of the calibration work
   * - R19
     - With the outputs equalised a nominal comparator decides right from the first nanosecond, so a searched
       latch delay reads the latch alone, and ten times the output capacitance still passed.
     - decision row blind to preamplifier speed
     - decision counted to 90% of the settled differential output plus the latch's time to valid
     - decision bench at ss_cold. A scratch copy with ten times the output capacitance still reads 385 ns
       there, inside the 400 ns limit, and one with twenty times reads 731 ns and fails it
   * - R20
     - A 1% trigger for more votes would never fire, and more votes would break the benches' fixed sequence
       length.
     - calibration fix never triggers
     - trigger at 1 search in 3,000, sequence length defined once
     - the model bench's 30,000 searches a corner, none above 1.5 mV (clean-clone CI run of 2026-12-26 started at 03:34 UTC), so
       the votes were not extended and the sequence stays at 18 cycles
   * - R21
     - Against 512 + g v a perfect converter reads 0.8 to 0.9 LSB, and with a gain of 0.95 the quarter-scale
       levels no longer straddle their transition.
     - a correct converter near the limit fails
     - line through code centres, levels placed from the measured transfer
     - conversion rows, a test where a perfect converter at a gain of 0.95 reads 0.5 LSB or less
