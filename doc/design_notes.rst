Design notes
============

These notes keep each design failure met while building the first cut, with its cause and fix, and the
places where the design differs from the plan.

Changes from the plan
---------------------

- valid is not the OR of the StrongARM outputs. Two outputs rising together during evaluation could assert
  an OR before the decision has settled (second review of the plan, case 3), so valid is asserted only when
  one output is high and the other low.
- The engine releases reset through a two-flop synchroniser, so calibration starts on the second rising
  clock edge after rst_n rises.

Input pair length
-----------------

The Pelgrom sum of the plan, L_in = L_load (A_vt,p / A_vt,n) sqrt(mu_p I_in / (mu_n I_load)), gives about
1.67 um with the kit's coefficients (2.2 and 3.9 mV um), mu_p/mu_n of about 0.19 from linear-region
currents and a current ratio of 0.49/0.68. Because the pair sits in moderate inversion, the sum was also
evaluated with gm from the simulator at W = 16 um, which gives a flat minimum of 1.10 mV at 2 um (1.17,
1.11, 1.10, 1.12, 1.17 and 1.27 mV for L of 1, 1.5, 2, 3, 4 and 6 um), so the pair is 16/2 um. The hand
prediction of the whole offset sigma at tt is 2.1 mV (pair 0.55, loads 0.95, trim DAC 0.17 and the latch
1.8 mV referred through a gain of 1.45), against 1.40 mV from comparator_offset.

Failures and fixes
------------------

Conversion bench
~~~~~~~~~~~~~~~~

- The operating point of the whole converter failed (gmin and source stepping both failed). The top plates
  float in hold, and the engine's outputs are all low before its first event, so the point has no unique
  answer. The bench now starts from zero node voltages (uic), as at power-up, and reset covers the start.
- The engine counted extra clock cycles, so conversions lasted 8 to 11 cycles. The clock bridge had separate
  low and high thresholds, and each edge passed through the unknown state, which Verilog counts as a second
  posedge. The clock bridge now has one threshold at half supply.
- With that bridge the co-simulation stopped with a time reversal in the Icarus shim at 2.7 ns. The first
  clock edge fell inside the start-up transient, where ngspice rejected a time step after the engine had
  already seen the edge. The first clock edge now comes half a period after power-up.
- The post script found the eighth done pulse cut off at the end of the run. The stop time now leaves a
  full cycle after the last pulse.
- At ff_hot the power-up start failed at its first time point, with every supply stepping to its full value
  at once. The supplies, the reference and the bias current now ramp up from zero, in 1 us as on a chip.
- sample_hold lost its operating point once the idle comparator replaced the plain plate load, for the same
  reason as the conversion bench, and now starts at power-up in the same way.

Sampling switch and arrays
~~~~~~~~~~~~~~~~~~~~~~~~~~

- The sampling switch was slow to turn off. At the start of hold the falling gate kicked the control node of
  the PMOS that connects the boost capacitor to the gate down to -0.46 V, so that PMOS kept fighting the
  pull-down and the gate hung near 70 mV for about 100 ns at ss_cold. The gate pull-down was made twice the
  width of that PMOS and the pull-up on its control node was strengthened, so the gate is off within 3 ns
  at every corner.
- The first hold droop at tt read 0.33 mV. ngspice's default gmin of 1e-12 S on every cap_cmim inner node
  drained about 0.4 nA from the floating plate. The sign-off options now set gmin to 1e-15.
- A floating plate still drifts 10 to 16 uV/us in simulation. The 55 mOhm series resistor of each cap_cmim
  makes the matrix of 512 units badly conditioned, which a 100 Ohm resistor in a scratch run confirmed.
  Tighter tolerances, KLU and trap did not remove it. It stays inside hold_droop_mv, below 0.06 mV.
- The arrays carry 5.4% of top-plate parasitic with the comparator's input (71 fF of wiring, about 100 fF of
  comparator and 6 fF of switch junction), so the LSB is 1.48 mV and the full scale is about +-0.76 V
  instead of +-0.8 V. The levels of +-0.72 V stay inside it, and the endpoint fit takes out the gain. The
  full scale is listed in signoff/pending.

Comparator
~~~~~~~~~~

- The first trim span was +-45 mV with 1.44 mV steps, too coarse for the 1.5 mV residual, because each
  unit carried 9 nA. The units are now 0.4/4 um at about 6 nA.
- The span changed by 1.8 times from ss_cold to ff_hot, because the 0.4 um units and the 2 um fingers of
  the bias diode follow different narrow-width behaviour. The diode and the tail now use 0.4 um fingers as
  well, which gives 27 to 35 mV.
- The offset sigma was 7.7 mV at ff_hot, because the latch reset devices fought the tail during the 2 ns
  clock edge. A local two-inverter clock buffer, a weaker tail, an 8/0.5 um latch input pair and 2/0.5 um
  cross-coupled NMOS brought it to about 2 mV.
- A thin-oxide NMOS input short leaked 0.3 to 0.6 nA at ff_hot at any length. The short is now a 10/0.5 um
  PMOS whose gate sits at avdd when off, about 180 kOhm when on at ss_cold.
- The preamplifier noise was 328 uV at ff_hot with 110 fF per output. 150 fF per output brings it to
  276 uV.
- Comparator benches stopped with 'timestep too small', once on the plates and once on ibias. The first came
  from the series resistor of cap_cmim in the bench's stand-in arrays, so those benches load the comparator
  with plain 3.2 pF capacitors. The second was fixed by a 20 fF wire load on the ibias pin.
- A threshold trial took 2.4 s, because alterparam followed by reset parses the netlist again. alter on the
  PWL sources keeps the mismatch sample and brought a trial to 0.87 s.

SAR engine and calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~

- The half unit lands on outp, the same way as a set bit, so the search stopped half a step low and left up
  to 1.5 steps of residual. During the search the engine drives the trim lines with the candidate minus one
  while half is high, which equals half a unit on outn, so the search rounds.
- The engine stepped twice on one clock edge, as in the conversion bench above, which moved cal_done a
  period early and skipped a trim bit. The calibration bench now fails unless cal_done rises at the clock
  edge that the engine's start-up cycles give.
- In a clean clone under a folder with capitals the engine could not be loaded, because ngspice lowercases
  the string parameters of a model, sim_args among them. The calibration bench links the engine into its
  run folder and names it relative to that folder, as signoff does for its own decks.
- Reset held sample high (track). The boost capacitor charges only in hold, so a switch that had tracked
  since power-up never lifted its gate, and the plates floated where the reference ramp had lifted them
  through the arrays. The benches had not shown it: before its first clock edge the co-simulated engine
  drives nothing, its outputs sit at the bridges' 0 V (hold) and precharge the boost capacitors, and the
  calibration bench's arrays went to avss, not to vref. Both benches now start from power-up (supplies,
  reference and bias ramped up in 1 us, reset falling at 3 ns, before the first clock edge), check that
  sample sits at its reset level while reset is held, and the calibration bench holds its arrays on vref
  and prints the plates' common mode during the search. On that engine the plates sat at 0.7843 to
  0.7846 V at tt, 0.7817 V at ss_cold and 0.746 to 0.759 V at ff_hot, and offset_after_calibration read
  0.78 mV at tt, 2.34 mV at ss_cold (samples 1, 17, 22 and 26 above 1.5 mV) and 1.16 mV at ff_hot
  (signoff sim calibration, 30 samples a corner, 2026-12-27). At 1.08 V the input pair has little headroom
  at 0.78 V, so the code found there does not cancel the offset at the conversion's common mode. At ff_hot
  no sample changed its code.
- Fix: reset holds sample low, so the boost capacitors charge while reset is held, and after release the
  engine tracks for one full cycle before it opens the switches and closes the short, one cycle more than
  before (cal_done on the 20th rising edge after release). The start-up cycle numbers are defined once, as
  localparams of rtl/rotsar_sar.sv, which the calibration bench reads (rotsar/sequence.py). The plates
  then sit at 0.4473 to 0.4479 V at tt, 0.4483 to 0.4489 V at ss_cold and 0.4457 to 0.4463 V at ff_hot
  during the search, and offset_after_calibration reads 0.78, 0.91 and 1.16 mV, with 19 of the 30 codes
  at ss_cold moved (signoff sim calibration, 30 samples a corner, 2026-12-27). The logic bench checks the
  track cycle before every short, and it failed on the old engine and on a copy without the track cycle.
  The Icarus reset test expects sample low, and it failed on the old engine (wrong_reset_levels = 1).
  The conversion bench checks sample and the trim code while reset is held, and it fails on the old
  engine's run from power-up (sample at 1). idle_power, which now expects sample low, was not run on the
  old engine.
  The model needs no change, because it follows the engine that it runs.
- The calibration bench and its threshold search run in two ngspice processes, which drew different
  mismatch samples once the stand-in arrays changed, because mismatch is drawn in instance order. The bias
  and the comparator now come first in both decks, and the bench compares the drawn w and l of all 104 bias
  and comparator transistors between the two processes and fails on any difference.

Comparator speed and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~

- Counted from the start of the comparison after a full-scale decision of the other sign, the first cut
  needed 378 ns at ss_cold (signoff sim decision, 2026-12-25), against a target of 100 ns. Three causes
  showed in the waveforms. The outputs kept 9 to 30 mV of the old decision while the preamplifier was off.
  The source switches of the tail and the trim units lifted vbp by 25 mV when they closed, which halved the
  tail current for about 200 ns while the 500 ns time constant of the bias line recovered. The plates took
  10 ns to follow the 0.8 V input step, and the pair, already on, drove the outputs 40 mV the wrong way.
- Fixes: the tail switch moved to the tail's drain and the trim DAC got two series switches at its outputs,
  so no gate or source of a mirror moves when the preamplifier starts (vbp now dips by 11 to 18 mV and the
  tail and trim currents move together). An NMOS equaliser shorts the outputs while the preamplifier is off
  and for about 15 ns after it starts, released by a slow inverter. An equaliser driven by the enable alone
  gave 215 ns, and with both fixes the comparator needs 68 to 79 ns at ss_cold. A 1 pF capacitor on vbp was
  tried as well, and it only slowed the recovery of the bias line.
- A scratch copy with ten times the output capacitance reads 385 ns at ss_cold, still inside the 400 ns
  row because the equaliser's fixed hold is a smaller share of the longer settling. Twenty times reads
  731 ns and misses the row, so the row does see the preamplifier's speed.
- On the extracted cell, with the trim DAC's output wires adding about 100 fF to each output, 150 fF
  output capacitors gave 117 ns at ss_cold. 96 fF capacitors and a 73 fF delay capacitor give 99.0 and
  72.0 ns at ss_cold (1 mV above and below the threshold) and 91.6 and 57.7 ns at tt (signoff sim
  decision on the extracted cell, 2026-12-25). The noise estimate at ff_hot is then 300.7 uV against the
  310 uV stretch row (signoff sim comparator_noise, same day).
- The latch's integration window is only 0.5 ns at ff_hot, because the stack nodes carry a few femtofarads,
  and its noise at the preamplifier input was 330 uV there, 431 uV with the preamplifier (row 450 uV).
  20 fF of cap_cmim on each stack node lengthens the window to 0.9 ns at ff_hot and 2.8 ns at ss_cold. The
  latch's own time to valid grew from 3.9 to 5.9 ns at ss_cold.

The drawn comparator
~~~~~~~~~~~~~~~~~~~~

Each item below was found by running the comparator's benches on the netlist that Magic extracts from the
drawn cell (signoff sim, tt unless named, 2026-12-25), and by summing its coupling capacitors per pair of
nets.

- The equaliser let go 12 ns after the start at tt, while a plate was still 20 mV from its level after the
  0.8 V step of the previous decision (1 kOhm against 3.2 pF). The loads were still starting and the gain
  was high, so the outputs went 11 mV the wrong way and took about 130 ns to come back, and the
  schematic needed 122 to 164 ns at tt and ff_hot. A larger delay capacitor holds the equaliser until the
  plates are within about 1 mV: 22 to 44 ns from ff_hot to ss_cold on the extracted cell.
- Drawn, the trim DAC's group wires carried 40 to 180 fF each, half of it to the other groups. Their
  switches sat at the outputs and at the groups, so while the preamplifier was off every group wire rose
  to avdd, and after the start it came back through PMOS switches near their threshold, a current that
  fell only as 1/t. At code 32 group 5 (181 fF) went to outp and groups 4 to 0 (450 fF) to outn, and the
  outputs drifted 4 mV apart for 300 ns after the equaliser let go: 410 ns at tt, against 23 ns for the
  other sign. NMOS switches, which pass the outputs' level with overdrive, were tried first: the group
  wires then sat on the outputs themselves, 180 against 450 fF at code 32, and the common-mode rise after
  the start turned into a differential error (90 and 260 ns at tt). The fix gives every unit its own
  enable switch and steering pair (cells/rotsar_trimdac.py types out the 64 units). Only a unit's own drain
  node, under 2 fF, rises while the preamplifier is off, and the long wires of the array belong to outp
  and outn, about 100 fF on each side at every code.
- The input trunks ran beside latch_clk and cal_short and took 12.5 fF from each. Every clock edge moved
  vip by about 4.7 mV, so latch_hold lost two of its four decisions and the hold droop read 4.3 mV
  against 0.4 mV. The inputs now run innermost with an avss trunk outside them, and vbp runs between
  the avss and avdd trunks. The input short's tracks moved off tail_drain (11.6 fF to vin alone). The
  hold droop is back to 0.016 mV and latch_hold has no errors.
- vbp's track in the trim rows lay beside trim_en_b, which moves at every start and stop, and took 138 fF
  from it. It now lies between the bit tracks, which hold still through a conversion, and an avdd track
  (4.7 fF left).
- The latch's decision nodes and integration nodes carry only 11 to 17 fF of wiring, so a track order
  that put avdd beside one decide node gave the latch 1.1 mV of offset, and an order that put avdd beside
  one stack node and the latch's top node beside the other moved the threshold to -2.8 mV and lost the
  drawn cell's own test decision. The latch core row now has an avdd track on either side of its nets,
  so each decide node and each stack node has the same neighbours (16.8 against 17.1 fF and 10.8 against
  11.1 fF).
- The cap_cmim cell's own TopMetal1 is inset from the plate edge by an amount that depends on the size
  (0.22 um at 8 um, none at 10 um), so a strap that overlapped the plate by 0.1 um left an 8 um delay
  capacitor open and LVS failed. The strap now meets the cell's own TopMetal1.

- In make neighbours on the drawn comparator, the calibration deck lost its operating point in mismatch
  samples 15 and 19 at tt (gmin and source stepping failed, with convergence trouble at the engine's input
  bridges for cmp and valid). The deck now starts at power-up, as the conversion bench does: the supplies
  and the bias current ramp up in 100 ns from zero node voltages, and the first clock edge comes half a
  period later. Sample 15's deck then runs and finds code 31, and sample 14 keeps its code 36. With the
  supplies ramped but the first edge still at zero, sample 14 found code 20 with 15 mV left on the plates,
  so the later edge is needed as well. Every event of the search now comes half a period earlier. The
  calibration bench then ran samples 1 to 19 at tt, 15 and 19 included (signoff sim calibration
  --samples 19, 2026-12-25), with a residual of at most 0.53 mV.
  make neighbours on the present drawing (2026-12-26, started at 10:19 UTC) gave figures in all 30
  samples at tt, 15 and 19 included, with a residual of at most 0.78 mV (doc/calibration_runs.rst).

- Magic gives every finger its own transistor, so the first drawing simulated as 557 transistors: 165 tail
  fingers of 0.4/4 um and 256 in the per-unit trim DAC. One threshold trial took about 8 s on one core
  against 1.5 s for the schematic, and a whole CI run did not finish in two hours. The tail is now 54
  fingers of 0.4/1 um. Its fingers keep the bias diode's 0.4 um width, because a finger of 6.6 um gives 25
  to 45% less current per um (tt to ff), while a shorter length scales the current per square by a factor
  that holds over the corners: 0.77 at tt and 0.75 to 0.81 from ss at 0 C to ff at 70 C (ngspice operating
  points of mirrors off the diode, 2026-12-25). The trim DAC is now built of segments of eight unit fingers,
  or fewer for the small groups, that share one drain strip, one enable switch and one steering pair.
  The drawn cell has 287 devices (283 transistors and 4 capacitors) and one trial takes about 4.2 s.
- In the segment rows each drain strip's track ran 40 um beside outp's and gave outp 16 fF of coupling to
  a node that rises to avdd while the preamplifier is off. The outputs' tracks now lie side by side between
  two avdd tracks. In the preamplifier's NMOS row outp's track lay beside avss and outn's beside short_b;
  an avss shield track now lies beside outn. The half unit's outp switch has a twin on outn that is held
  off.
- Before that last pair of changes outp carried 2.3 fF more than outn, out of about 250 fF. After each
  start the outputs' common mode rises from 0.14 V to 0.34 V in about 100 ns, and the imbalance turned
  that rise into a 1 mV differential error that decayed over 150 ns: decision_ns read 156 ns at tt and
  150 ns at ss_cold, on one sign only. A scratch copy with 2.5 fF more on outn read 74 ns. With the wiring
  balanced to 0.5 fF the decision reads 65 ns at tt and 84 ns at ss_cold.
- The outputs' own wiring fell from about 200 to 75 fF per side with the smaller drawing, and the noise
  estimate rose to 315 uV at ff_hot against the 310 uV stretch. The output capacitors grew from 96 to
  135 fF (9.5 um square): 306.5 uV at ff_hot.
- The conversion bench on the drawn comparator logged a time reversal in the Icarus shim at 14.17 us at
  tt, and after the changes above at 22.50 us, in every run, so signoff counted the conversion rows as not
  measured. ngspice backs out a time step after the engine has run to its end, and the shim reports a
  reversal when that step is longer than one unit of Icarus' time precision. The engine holds no delays,
  and with a precision of 1 ns in place of 1 ps the 83 ps steps that ngspice backs out stay within one
  unit. The same conversion runs then went to their end with no reversal (signoff sim conversion --corner
  tt, 2026-12-25, on the earlier drawing and on this one).

Benches
~~~~~~~

- The first decision deck restricted the saved vectors before its operating point, so avdd and the source
  voltages were missing, and its meas lines used vector names where ngspice wants numbers. The saves now
  follow the operating point and every time is substituted with $&.
- The threshold deck drives its controls through sg13g2 buffers, which the command bench's netlist does not
  hold, so the size check failed with an unknown subcircuit. Both decks now include the kit's standard cells.
- Driven as in a conversion, a threshold trial took 2.4 s with a 10 ns step limit. A 40 ns limit gives the
  same decisions in 1.5 s, and a 20 ns limit in the calibration run took it from 74 to 54 s, with the same
  trim lines to 1 uV.
- The calibration deck held the engine's eighteen array-line buffers, which drive nothing there, a sixth of
  its transistors. They now sit in a subcircuit of their own (rotsar_dac_buffers), which only the benches
  with the arrays hold.
- The threshold searches first look where a working comparator's thresholds lie, with the same resolution
  in fewer trials: the offset within +-8 mV in 7 trials, the top and bottom codes' thresholds within 0 to
  -64 and 0 to +64 mV in 6 trials each, and the residual after calibration within +-4 mV in 7 trials. A
  threshold outside its window is searched again over +-64 mV, so a trim that does nothing or moves the
  wrong way still reaches the span rows. A comparator_offset sample takes 19 trials in place of 24 and a
  calibration sample 14 in place of 18.
- In the clean-clone CI run of 2026-12-25 on this drawing, three mismatch samples at ss_cold gave no value
  (calibration samples 3 and 10, comparator_offset sample 21): one trial of a threshold search ended with
  no decision. Run again alone, the trial of sample 3 at 0.1875 mV held both decide nodes at 0.413 V for
  the whole 700 ns after the clock fell, with valid low, while 0.125 and 0.25 mV were decided. So close to
  its threshold the latch at ss_cold settles there instead of regenerating (how close was not measured,
  only that it is less than 62.5 uV), and cmp keeps the previous decision, which the engine reads at the
  next edge. A trial without a decision now counts only where the comparator cannot decide, at its
  threshold: once in a search and strictly between the inputs that gave 0 and 1, and the threshold is
  still taken midway between them. Any other trial without a decision still fails the search. With that,
  samples 3 and 10 give 0.22 and 0.34 mV (signoff sim calibration --corner ss_cold --samples 10) and
  sample 21 an offset of -1.06 mV (signoff sim comparator_offset --corner ss_cold --samples 21). The latch
  itself is not changed: a latch that always regenerates is left for the next change of the comparator.
- The latch's wiring leaves the drawn comparator a threshold of -0.70 mV at tt, -0.42 mV at ss_cold and
  -1.14 mV at ff_hot at code 31 with half (nominal models; +0.02 mV with the latch's coupling capacitors
  taken out). The decide nodes carry 16.8 and 17.1 fF and differ by 0.4 fF to avdd and 0.3 fF to the
  preamplifier outputs. The start-up search cancels it, but latch_hold drove +-1 mV about zero and lost
  two decisions at ff_hot, where -1 mV lies above the threshold. The deck now searches the threshold first
  (8 trials, 62.5 uV) and steps the input 1 mV either side of it.
- The latch's wiring was then balanced. Each Metal1 stub had stopped at its own track and so crossed only
  the tracks nearer the row, which were always the _p tracks; in_p was contacted on its outer finger and
  in_n on its inner one, so outp's track ran beside decide_p (+0.30 fF); stack_p lay beside the tail's
  drain and stack_n beside avdd (0.18 fF); decide_n's column ran 1 um further. The latch rows are now
  drawn mirrored (doc/layout.rst), the decide nodes carry 18.88 and 18.90 fF and the area is unchanged. At
  code 31 with half the nominal threshold is -0.03, +0.03 and -0.03 mV at tt, ss_cold and ff_hot (scratch
  runs of the decision deck's search), and at code 32 the decision deck finds -0.469, -0.406 and -0.594
  mV against -0.469, -0.469 and -0.531 mV on the schematic, where 32 units stand against 31. The decision
  at ff_hot, which had stopped, reads 62.0 and 71.6 ns (signoff sim decision, 2026-12-26).
- The decision deck only printed a message when the decision 1 mV beyond the threshold was wrong or stale,
  or when the preamplifier settled the wrong way, so the row counted one value fewer and still passed. At
  the crossing ff_hot_wcs (make crossings, 2026-12-25) the +1 mV case settled at -0.054 mV: the latch's
  own offset puts the preamplifier's output at the threshold at -1.5 mV there. The deck now ends with an
  error in that case, so the row fails.
- Each changed bench was shown once to miss on a broken circuit (2026-12-25). latch_hold, with the
  equaliser driven on the wrong phase (the patch of the comparator fault equaliser_wrong_phase, applied to
  a copy), searched a threshold of -7.97 mV, held cmp high throughout and missed with 2 errors at tt. The
  decision deck at the crossing ff_hot_wcs, where the latch's offset makes the preamplifier settle the
  wrong way 1 mV above the threshold, now ends with exit code 1, and signoff counts decision_time as not
  measured there. The first windows of the threshold searches and the rule for an undecided trial are
  checked in tests/test_threshold.py: a trim that barely moves the threshold still reaches the span rows
  through the wide search, and two undecided trials, one away from the threshold, one with a preset of
  the wrong sign or a comparator that never decides all fail.

Model and logic
~~~~~~~~~~~~~~~

The model (rtl/rotsar_model.sv) is the analog part in real numbers around the same engine that the
transistor benches run. Its bench (rotsar/model_bench.py) takes every parameter from block runs of the
corner: the arrays' top-plate steps from transients of both arrays behind their switches and the
comparator, the unit capacitance from an .ac run, the thresholds at trim code 32 and at 0.45 and 0.05 V
common mode from the threshold searches of comparator_offset, the trim step from the preamplifier's DC
output, the noise from the comparator_noise deck and the decision time from the decision deck.

- The arrays' steps were first taken with the comparator idle, 400 ns after each group switched. The
  model's codes then differed from the transistors' by up to 2 LSB at tt (signoff sim agreement,
  2026-12-26): the model's full scale came out 0.28% wider than the converter's, because the preamplifier
  is on when a decision is taken and its input pair then loads the plates more.
- Read instead just before each decision of two conversions driven as the engine drives them (+0.72 V
  with the p groups switching one a cycle, then -0.72 V for the n groups), the steps summed to the right
  full scale but were not binary: with the preamplifier on, the input pair's capacitance changes as one
  plate falls past the other, and group 7 came out 0.4 LSB heavier than twice group 6. As fixed weights
  that error landed on every code, and the model's SNDR fell from 59.1 to 56.5 dB at tt and 55.5 dB at
  ff_hot (clean-clone CI run of 2026-12-26 started at 01:51 UTC). The model now takes the ratios of the steps from the idle
  arrays and their sum for each side from the two conversions (a factor of 0.9979 at tt). Its codes
  then differ from the transistors' by 1, 1 and 0 LSB at tt, ss_cold and ff_hot (signoff sim agreement,
  2026-12-26), and its noiseless SNDR at tt is 60.3 dB (scratch run on the CI run's netlist).
- The same runs show two effects that the model leaves out. The plate at the high input is held about
  2 mV low, the other within 0.1 mV, because the preamplifier turns on with the sampling edge. The plate
  that loses a decision then falls by 0.4 to 1.8 mV in the next cycle while the other plate switches,
  which carries the codes outward again. The first alone, added to the model, made the difference 2 LSB,
  and a kick taken from a held conversion at -0.1 V read zero, because the fall needs the other plate to
  switch. Both are left out, and the held plates are taken as the inputs.
- The model's threshold search at the bottom trim code stopped at ss_cold with a too small timestep at
  node ibias, with 8 trials of 0.25 mV (clean-clone CI run of 2026-12-26 started at 01:51 UTC) and again with offset_bench's
  6 trials of 1 mV, each time at the trial within 0.5 mV of the threshold, where the nominal latch
  regenerates slowly. The latch's offset is the same at every code, so the model now takes the trim step
  from the enabled preamplifier's DC output at codes 0 and 63 over its DC gain at code 32 (0.895 mV per
  code at ss_cold), and the thresholds only at the mid code.
- In the clean-clone CI run of 2026-12-26 started at 01:51 UTC, comparator_offset sample 6 at ss_cold gave
  no value: ngspice stopped with a too small timestep at node ibias 8 ns after the latch clock fell, in a
  trial of the bottom code's search. Run alone, the top code's search stopped on its first trial, 2.5 mV from the
  threshold, so it is not the latch's slow regeneration but the solver. A shunt of 1e-15 S on every node of
  the threshold deck (.options rshunt=1e15, the conductance of the project's gmin) removes it: that sample
  then gives all 19 trials and the same thresholds to the last step (signoff sim comparator_offset
  --corner ss_cold --samples 6, 2026-12-26), and the next CI run had no stall in 180 samples. A rerun of
  each search in a process of its own was tried first and dropped, because the lone search stalled too.
- Each new bench was shown once to miss on a broken circuit: model_sndr on the loads at minimum length
  (fault load_length_short, caught in the CI run started at 03:34 UTC), logic_bench on a majority of 2 of 5
  (fault majority_two_of_five, same run) and on eleven other engine bugs in scratch copies, logic_reset
  on a code register left out of the reset (tests/test_logic_reset.py), and model_agreement at 2 LSB when
  the model's steps came from the idle arrays (above). logic_flow was not run on a broken engine. Its
  read-back is tested on report excerpts, where a routing violation, a negative slack, a missing corner or
  a garbled report fails (tests/test_logic_flow.py).

- Icarus 13 takes no string as a case expression, no unpacked array as a task or function port and no
  associative array, so the model reads its parameter file through an if chain and marks each name in a
  bit vector.
- The comparator_noise deck probes the latch's nets as xcomparator.xlatch.NAME. Magic flattens the drawn
  comparator, so in a command bench, where signoff does not rename probes, those nets are
  xcomparator.xlatch_NAME. The model bench renames them when the netlist's comparator holds no xlatch.
- The model bench first ran the whole decision deck, 10 min 51 s at tt (signoff sim model, 2026-12-26),
  two thirds of it in the search for the shortest latch delay, which the model does not use. It now runs
  the deck without that search.
- Before the latch was balanced, the decision deck stopped at ff_hot: 1 mV above the threshold of
  -1.66 mV the preamplifier settled on the wrong side of zero, because the latch's offset referred to the
  input was larger than 1 mV. The latch still decided right. The same happens with too little
  preamplifier gain (the circuit fault below), so the model takes the preamplifier's settling time from
  the deck without its demand on the settled sign, and a wrong or stale decision still ends the run.
- The first circuit fault for the model left the preamplifier's output capacitors out. The comparator's
  noise estimate rose only from 269 to 312 uV, because the outputs' own wiring still limits the bandwidth
  and the latch's share stays, and the model's SNDR read 58.67 dB, inside its row. The planted fault is now
  the diode loads left at the minimum length of 0.13 um: the gain falls from 1.42 to 0.70, the noise rises
  to 516 uV at tt and 593 uV at ff_hot, and the SNDR falls to 56.72 and 56.23 dB (signoff sim model on a
  patched copy of the present drawing, 2026-12-26).
- The model ran the start-up search 30,000 times at each corner over offsets drawn with a sigma of 5 mV.
  None left more than 1.5 mV, and the worst residual was 1.22 mV at tt, 1.12 mV at ss_cold and 1.31 mV at
  ff_hot (signoff sim model on the present drawing, 2026-12-26). That is below one in 3,000, so bits 5 to 2
  keep one comparison each. The copy with the short loads left 95 and
  239 of 30,000 searches above 1.5 mV at tt and ff_hot, so a comparator with twice the noise would need
  votes on those bits.
- With the switches held through reset and the track cycle before the short, each search draws its kT/C
  noise at one more sampling edge, so the noise samples of every later decision moved. One search of
  30,000 at tt then left 1.55 mV (an offset of 0.61 mV at the mid code, where the single decision of bit 5
  went the wrong way), and the worst at ss_cold and ff_hot was 1.18 and 1.49 mV. The SNDR moved from
  58.90, 59.12 and 58.79 dB to 58.84, 59.07 and 58.77 dB at tt, ss_cold and ff_hot (signoff sim model,
  2026-12-27). One in 30,000 stays below the one in 3,000 at which bits 5 to 2 would get votes.

Budgets not met
---------------

These are design targets of the plan, not limits of the specification. Each is listed in signoff/pending.

- Latch power was about 0.145 uW at tt against 0.05 uW on the comparator's schematic, where the
  preamplifier and trim DAC drew 0.78 uW at 56% enable duty against 0.87 uW and the whole converter
  stayed near 1 uW.
  With the drawn comparator the whole converter reads 1.67 uW at tt (clean-clone CI run of 2026-12-25).
  A scratch run of the conversion deck at tt that saved the avdd current (50 us, the drawing before the
  outputs were balanced) gave 1.86 uW in each comparing cycle: the preamplifier and trim DAC draw 1.38 uA
  for the half of the cycle that pre_en is high, and about 1000 fC more arrives at the edges, 424 fC in the
  12 ns after the latch clock falls and 324 fC in the 20 ns after the preamplifier starts.
- The input pair's Vsd at 0.05 V common mode clears its saturation voltage by 18 mV at ff, 1.08 V, 70 C and
  by -12 mV at sf, 70 C, against 50 mV. On the extracted comparator the gain falls by 7.8% from 0.45 V to
  0.05 V at sf, 70 C and by 2.4% at ff, 1.08 V, 70 C (doc/crossings.rst). offset_shift, which would see
  this as a threshold move, stays within one search step at the CI corners and is not run at the crossings.
- The residual offset after calibration reaches 0.97 mV at tt and ff_hot in the CI run, against 0.9 mV.
  The limit of the specification is 1.5 mV.
- The plate leakage at ff_hot is about 130 pA at 0.05 V, of which 17 pA is the short and about 50 pA gate
  tunnelling in the 32 um2 thin-oxide input pair. That is about 0.65 mV of droop on one plate over 16 us,
  against 0.4 mV. Both plates leak alike, so the differential droop that sample_hold measures with the idle
  comparator stays at or below 0.09 mV.

Run times
---------

Every comparator bench simulates Magic's extracted netlist. The first drawing held 557 transistors, because
Magic gives every finger its own device (165 in the tail, 256 in the per-unit trim DAC), and a clean-clone
`.ci/run` had not finished after 62 minutes when it was stopped. The present drawing holds 283 transistors
and 4 capacitors (The drawn comparator, above).

The clean-clone CI run of 2026-12-26 started at 01:51 UTC, the first with the model, agreement and logic
benches, took 4219 s on 8 cores. Each run of a bench is one ngspice or Icarus process on one core, so its
time from the command line that signoff writes to its last log is its CPU time:

.. list-table::
   :header-rows: 1
   :widths: 30 15 20 20

   * - Bench
     - Runs
     - CPU minutes
     - Median run
   * - calibration
     - 90
     - 190.1
     - 127 s
   * - comparator_offset
     - 90
     - 114.1
     - 75 s
   * - conversion
     - 6
     - 75.6
     - 716 s
   * - agreement
     - 3
     - 41.5
     - 1057 s
   * - model
     - 3
     - 16.1
     - 370 s
   * - decision
     - 1
     - 6.5
     - 390 s
   * - sample_hold, latch_hold, comparator_noise, logic_flow, idle_power, preamp_noise, logic_bench,
       logic_reset
     - 16
     - 9.7
     - under 100 s each

The planted fault on the loads reran the model at the three corners, about 18 CPU-minutes more. Inside the
costly benches the time goes to events, not to simulated time (ngspice rusage, doc/attempts/ci_time.rst):

- A threshold trial spends about 150 timepoints on each of its three events (the preset decision, the
  reset with the input step, the trial decision), 75 between them, and 326 Newton iterations on its
  operating point. Device evaluation takes 90% of the time.
- The calibration transient spends about 395 timepoints on each of its 14 search cycles, nearly all at the
  clock's two edges, and about a quarter of all its timepoints on the 20 ns step limit between them.
- The decision deck spent about 80% of its steps in the 16 shortest-delay trials at a 0.5 ns step limit.

The cuts that keep every figure on the same samples are in doc/attempts/ci_time.rst, with those that did
not. Three of them failed on the way:

- xtrtol 7 in the calibration transient, which the review had measured on one sample, moved the trim code
  of tt sample 3 (a tie at the 31/32 carry) and of ss_cold sample 27 (residual 0.41 to 0.91 mV), because
  the start-up search's last decisions at a carry lie within the step control's error. The decks in which
  the engine searches keep trtol 1.
- Deciding the preset in the operating point, with the latch clock low from the start, failed in 27 of 36
  runs, because the operating point of an evaluating latch may settle either way.
- trtol 20, reltol 1e-3 and a longer step limit in the threshold trials moved thresholds by two or more
  search steps, and reltol 3e-4 moved two of the three thresholds of the one sample tried by one step. The
  thresholds therefore carry a numerical uncertainty of a few search steps at any one setting.

Where each changed bench was shown to miss on a broken circuit:

- calibration, with its windows: make short-fault (a short that never closes, 2026-12-26, 10:14 UTC) left
  30.5 mV of residual, fell back to the wide search and missed offset_after_calibration.
- model, with the step limit in its array decks: the planted load_length_short fault failed model_sndr at
  every corner in the clean-clone CI run started at 12:07 UTC.
- comparator_offset, with its windows: a trim that barely moves the threshold falls back to the wide
  search and prints spans of 0.1 mV (tests/test_threshold.py). It was not run on a patched circuit.
- decision, agreement and idle_power keep the checks that made them miss before. Only the decision deck's
  shortest-delay record, which no row reads, and agreement's unused noise runs changed.

The first cut's CI run of 2026-12-25, with the comparator from its schematic, took 1336 s wall and 173 CPU
minutes.

The clean-clone CI run of 2026-12-26 started at 12:07 UTC, with those cuts, took 4193 s on 8 cores and
483 CPU-minutes by /usr/bin/time (user and system time of every process of `.ci/run`). Its benches,
from the run folders' file times as above:

.. list-table::
   :header-rows: 1
   :widths: 30 15 20 20

   * - Bench
     - Runs
     - CPU minutes
     - Median run
   * - calibration
     - 90
     - 182.8
     - 122 s
   * - comparator_offset
     - 90
     - 95.4
     - 63 s
   * - conversion
     - 6
     - 90.7
     - 918 s
   * - agreement
     - 3
     - 64.8
     - 1355 s
   * - model
     - 3
     - 16.7
     - 333 s
   * - decision
     - 1
     - 4.0
     - 242 s
   * - comparator_noise, idle_power, latch_hold, logic_bench, logic_flow, logic_reset, preamp_noise,
       sample_hold
     - 16
     - 11.7
     - under 94 s each

The faults check reran the model at the three corners in 323 s of wall time. The same machine runs the
unchanged conversion deck at 777 to 978 s in CI against 716 s in the run of 01:51 UTC, so the two
tables come from machines of different speed, and doc/attempts/ci_time.rst compares the cuts in paired runs on one
machine.

The first clean-clone run of this work, started at 10:57 UTC with xtrtol 7 in the calibration and
conversion decks, took 3763 s and 403 CPU-minutes, with other runs on the machine for its first 25 minutes.

The start from power-up and the track cycle lengthen the calibration transient by about 1.7 us of its
36 us. In signoff sim on 8 cores with eight runs at a time (2026-12-27), the 90 calibration runs took 184
CPU-minutes on the old engine and 169 on the new one (medians 118 and 111 s), so the change costs no
measurable time. The conversion bench now gives the model's agreement from its own run, so the conversion
transient runs once a corner. The clean-clone CI run of 2026-12-27 started at 02:32 UTC, with both
changes, took 4005 s on 8 cores and 420 CPU-minutes by /usr/bin/time. Its benches, from the run folders'
file times as above:

.. list-table::
   :header-rows: 1
   :widths: 30 15 20 20

   * - Bench
     - Runs
     - CPU minutes
     - Median run
   * - calibration
     - 90
     - 171.7
     - 114 s
   * - conversion, with the model's agreement at each corner
     - 6
     - 109.4
     - 959 s
   * - comparator_offset
     - 90
     - 92.9
     - 61 s
   * - model
     - 3
     - 15.5
     - 313 s
   * - decision
     - 1
     - 3.6
     - 221 s
   * - comparator_noise, idle_power, latch_hold, logic_bench, logic_flow, logic_reset, preamp_noise,
       sample_hold
     - 16
     - 10.2
     - under 92 s each

A nominal conversion run takes about 1000 s for the transient and 265 s for the model's block runs
(1338, 1264 and 1128 s at tt, ss_cold and ff_hot), and a mismatch sample, which runs no model, about
945 s. The conversion and agreement benches took 156 CPU-minutes together in the run of 12:07 UTC. The
faults check reran the model at the three corners in 337 s of wall time.
