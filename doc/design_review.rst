Design review
=============

The plan was reviewed before any design work by reading it against the specification and working concrete
cases by hand. A second reading of the plan added the cases C1 to C3. A reading of the drawn comparator,
the model and the logic added R22 to R31. Every case below held for the plan as written, and the plan or
the design now carries its fix. No limit was eased.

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

Review of the drawn comparator, the model and the logic
--------------------------------------------------------

The tree with the drawn comparator was read netlist by netlist and bench by bench, and the engine and the
model line by line. One sampling switch was simulated alone through power-up, the flow was rerun with
OpenSTA reading a waveform of a real run, the start-up search was repeated many times in a script of its
own, and the costly decks were profiled. The binding rows hold at the three corners. The cases below lie
in the start-up, the total power, what the model leaves out and the cost of sign-off. No limit was eased.
The fix of R22 is built. Those of R23 to R28 are not built yet, and each row says what will build it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - Reset holds sample high from power-up, and the boost capacitor charges only in hold, so the switch
       gate is never lifted. One switch at ss, 1.08 V, 0 C passed 1.2 mV of a 0.85 V input in 6 us (gate at
       0.40 V), and the whole 0.85 V when 0.4 us of hold came first. Calibration opens the switches at
       cycle 0, so on silicon it runs at whatever common mode power-up left on the plates, where the PMOS
       pair may lack headroom. The benches hide this because the engine drives nothing before its first
       clock edge and its outputs sit at the bridges' 0 V, which precharges the switch. With a reset edge
       at 3 ns the plates sat at 0.78 V through calibration at tt and ss_cold (0.45 V in the present bench),
       the trim code at ss_cold moved from 32 to 31, and three tt mismatch samples kept 33, 33 and 31.
     - calibration at an undefined common mode on silicon, offset_after_calibration at risk while CI
       passes
     - sample resets to hold, and the engine tracks one full cycle after release before the short closes
     - calibration and conversion benches from power-up, printing the plates' common mode; reset test
       expecting sample low; logic bench checking the track cycle
   * - R23
     - The 31/32 carry of the trim (groups 4 to 0 against group 5) lies at zero offset, where most samples
       land. The offset sigma is 1.5 to 1.65 mV, one run had 6 of 30 samples at the carry, and carry steps
       of 0.44 to 1.88 mV were measured. Bit 5 gets one comparison. The model draws a linear trim and
       offsets of 5 mV, so its 0 of 30,000 searches above 1.5 mV cannot see the carry. The engine's search
       with 4% group mismatch, 5.5% per unit (the fitted A_vt of the trim unit) and offsets at 1.65 mV
       leaves more than 1.5 mV in 1 of 1,429 and 1 of 500 searches, beyond the trigger of 1 in 3,000.
     - residual yield on silicon, and the model's search row measures an ideal DAC
     - not built yet: the model draws the trim DAC group by group, with currents from block runs or from
       the fitted coefficients and offsets at the measured sigma. The design decodes the upper trim bits
       to a thermometer code (the seven drawn segments of eight units allow it) or uses larger units, and
       adds votes where the model then shows them needed.
     - not built yet: model search row with group mismatch, calibration rows
   * - R24
     - Every bench drives vref from an ideal source. At the MSB step the 255 units still on vref draw about
       0.6 pC, so 10 pF of decoupling lets vref dip 60 mV and about 28 mV reaches the plate. Settling to a
       quarter LSB before the latch fires needs R_ref C_dec under about 115 ns. The error depends on the
       code, as DNL at the major transitions, and no figure states what reference the converter needs.
     - every code row and the power figure hold for an ideal reference only
     - not built yet: the conversion bench drives vref through a source impedance and decoupling that the
       datasheet then states, and the largest R_ref C_dec the converter tolerates is derived and printed
     - not built yet: conversion rows, datasheet
   * - R25
     - At tt the whole macro draws about 5.4 uW, 1.69 uW analog and 3.75 uW of logic by OpenSTA. Of the
       logic, 2.9 uW is clock (60 flip-flops, 24 clock buffers, 30 hold-fix delay cells). The
       specification's headline is under 3 uW. The read-back uses the default activity, while a waveform
       of the engine shows 0.077 toggles per flip-flop and clock after cal_done. Leakage is taken at 25 C,
       and no row holds the logic's or the total power.
     - the headline is false
     - not built yet: the code is taken from dac_p (bits 9 to 1 repeat it), the calibration registers and
       the code register sit behind the kit's clock-gating cell, the sequence is one-hot and hold fixes are
       added only where needed. The logic's power will come from a waveform of a real run at tt, with
       leakage at 70 C stated, and a project row will hold the whole macro at tt to 3 uW (stretch 2).
     - not built yet: whole-macro power row
   * - R26
     - The model's SNDR rests on the choice of array weights. Steps read just before each decision of a
       transistor conversion were not binary (group 7 was 0.4 LSB heavier than twice group 6) and gave
       56.5 dB at tt and 55.5 dB at ff_hot. The steps of the idle arrays, which the model uses, give 58.9
       and 58.8 dB. The model leaves out a hold drop of 2 mV and a plate kick of 0.4 to 1.8 mV. The
       agreement row, eight DC levels whose codes already differ by 1 LSB, cannot tell the two apart.
     - model_sndr margin unproven and possibly below 57 dB
     - not built yet: the model finds the plates by charge conservation with the comparator's input
       capacitance against voltage and the kick, from block runs. The agreement row gets levels half an
       LSB either side of the group 7 and group 8 carries at ff_hot, so it can fail, and a transistor
       conversion of a 64-sample sine at tt and ff_hot is run outside CI and recorded beside the model on
       the same input.
     - not built yet: agreement row, recorded sine runs
   * - R27
     - The model has no capacitor mismatch. The kit gives cap_cmim 1% over the square root of the area in
       um2, which is 0.5% for a 2 x 2 um unit. This costs about 0.2 dB of SNDR on average and 0.9 dB for
       an MSB pair at 3 sigma, with a DNL sigma of 0.11 LSB at mid code.
     - SNDR margin thinner than printed
     - not built yet: unit mismatch drawn in the model with fixed seeds from the kit's coefficient, and
       the worst seed reported with its DNL
     - not built yet: model rows
   * - R28
     - cmp is registered by three flip-flops (the bit, dac_p and dac_n), each sampling the asynchronous
       latch output. A late decision near the edge (the open latch_regeneration item) can split them, and
       an array step is then skipped or made on both sides, an error of up to 2^(k-1) LSB instead of one.
     - rare large code errors
     - not built yet: a single flip-flop captures cmp, and the bit and both array lines are derived from
       it
     - not built yet: logic bench case with cmp changing at the capture edge
   * - R29
     - rotsar/rules.py measured LU.b and the wide-line spacing rules, which the sign-off's DRC already
       runs. With the tie_row_dropped patch, `signoff run signoff/comparator.toml --only drc` failed with
       28 LU.b items. The README and doc/layout.rst said that the kit's deck held neither rule, and the
       plan had asked for the scripts on the same wrong belief.
     - a copy of a sign-off check, and a false statement
     - rules.py, its tests, its case generator and cases, its make lines and the tie_row_dropped fault
       removed. The README and doc/layout.rst say that the sign-off's DRC holds both rules. The layout's
       planted fault is equaliser_wrong_phase, which the design's own bench must catch.
     - the sign-off's DRC (signoff run signoff/comparator.toml)
   * - R30
     - Sign-off costs about 454 CPU-minutes, 72 minutes on 8 cores, so a 2-core machine would exceed the
       120-minute CI limit. In every deck that holds the logic co-simulation ngspice lowers trtol to 1 for
       the whole circuit. With xtrtol at 7 the calibration transient fell from 74 to 44 s with the same
       trim code and calibration time. Threshold windows on the same grid (the top and bottom codes
       searched in 16 mV windows around the found offset, falling back to the wide search) gave identical
       thresholds in 19% less time. The decision deck's maximum step forces about 86,000 steps.
     - CI cannot grow, and a smaller machine cannot land
     - threshold windows on the wide search's grid, the size check in the threshold run, no plain Newton
       attempt before gmin stepping, step limits in the decision and model decks and no noise runs in
       agreement, each shown to leave the figures unchanged on the same samples. xtrtol 7 moved two trim
       codes and was kept out of the decks in which the engine searches. The whole run still costs
       about 483 CPU-minutes, so ci_time stays in signoff/pending after three recorded attempts
     - run times in doc/design_notes.rst (Run times) and the before-and-after table in
       doc/attempts/ci_time.rst
   * - R31
     - comparator_noise takes the latch's integration noise from a schematic copy of the latch front end,
       while the README said that every bench holding the comparator simulates its extracted netlist.
     - overstated source
     - the comparator_noise row's about line and the README's Source column state that the latch part is a
       schematic copy of the latch front end
     - the about line of row comparator_noise, the Source column of the README

Lesser items from the same reading: the README pasted raw figure lines between its table and its text,
had no column naming what each row runs on and claimed under 3 uW for the whole macro, the layout picture's
port labels overlapped, and plots, linearity and offset_stats imported each other in a circle. These are
fixed. The crossings now include ss at 1.32 V and 70 C and ff at 1.32 V and 0 C, and the mismatch fit and
split, the neighbour thresholds, the short-fault run and the crossings were run again on the present
drawing (doc/crossings.rst, doc/mismatch.rst, doc/calibration_runs.rst). Still open: an undecided latch
repeats the previous bit silently, because valid is not used where cmp is registered.
