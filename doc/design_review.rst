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
     - latch_hold bench (four clocks of alternating 1 mV, cmp held through each reset), row latch_hold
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
     - calibration at ff_hot; the logic bench adds a case with the offset just below a trim level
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
