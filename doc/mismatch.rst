Mismatch
========

The coefficient fit, the hand prediction and the offset split below were run again on 2026-12-26 with the
present cells, in which the tail is drawn in 54 fingers of 0.4/1 um and the trim DAC in segments.

The comparator's offset before trim comes from mismatch in the preamplifier's input pair and diode loads, in
the trim DAC units and in the StrongARM latch, whose offset is divided by the preamplifier gain. The hand
prediction in design_notes.rst gives 2.1 mV at tt with the kit's coefficients. comparator_offset measured
1.40 mV in the first cut's CI run of 2026-12-25, and 1.53 mV on the present drawing in the clean-clone CI
run of 2026-12-26 started at 03:34 UTC. The coefficients below are fitted from the comparator's own device
sizes, the prediction is redone with them, and the simulated offset is split between the latch and the rest
of the comparator.

Runs
----

Every run below is outside CI, on a shared 8-core machine, and the comparator runs use the schematic cells.

.. code-block:: sh

   make mismatch-fit
   make offset-split

make mismatch-fit ran on 2026-12-26, started at 09:55 UTC, and wrote build/mismatch_fit/coefficients.txt
and build/mismatch_fit/prediction.txt in 17 s of wall time. It runs one ngspice process at a time, the fit
deck and then one operating point for each corner. Neither part reads the drawing. The fit takes only the
device sizes of benches/mismatch_fit.sp, which the deck generator wrote again unchanged, and the prediction
simulates the schematic cells, so the mirrored latch rows do not enter these figures.

make offset-split runs python3 -m rotsar.offset_split --corner tt --samples 30 --jobs 4 --out
build/offset_split. It ran on 2026-12-26, started at 10:51:23 UTC, with at most four ngspice jobs, and wrote
build/offset_split/split.txt after 860 s of wall time (14 min) for the operating point, the draws, the draw
checks and 150 threshold searches. Every variant passed its draw check against the full comparator in
seed 1. The split simulates the schematic cells too, so the mirrored latch rows do not enter it.

On 2026-12-25 the first make mismatch-fit stopped in offset_prediction with "no such device or model name
n.xcomparator.xtrim.xunit5.nsg13_lv_pmos". The trim DAC now has one device for each unit (xunit5_0 and so
on), and the tool still probed one device for each group. offset_prediction was then changed to read one
unit of each group, and the make target passed.

The sensitivity run (offset_split --sensitivity with --coefficients build/mismatch_fit/coefficients.txt) has
not been done. It makes one fine threshold search for the nominal comparator and one for each kit device of
the comparator (340 in the first drawing's cells). On 2026-12-25 one such search took 76 s on one core,
and the search of the comparator without mismatch gave a threshold of -0.44 mV. Neither figure was measured
again on the present cells.

Fitted coefficients
-------------------

benches/mismatch_fit_deck.py places 200 diode-connected pairs of each of the comparator's eight device sizes
in one deck at tt with mismatch (seed 1). The threshold of a device is its gate voltage at 100 nA per
square, and beta comes from the square law between two currents in strong inversion. Each coefficient is the
pair-weighted mean of sigma times sqrt(W L) over the sizes of one device type, for the sigma of a pair's
difference. The kit's values are the parameters of sg13g2_moslv_mismatch.lib times sqrt(2), which is how
offset_prediction reads them.

===========================  ======  ==============  =====
Coefficient                  Fitted  Standard error  Kit
===========================  ======  ==============  =====
A_vt, sg13_lv_pmos (mV um)   3.117   0.064           3.111
A_vt, sg13_lv_nmos (mV um)   5.612   0.198           5.515
A_beta, sg13_lv_pmos (% um)  1.131   0.023           0.467
A_beta, sg13_lv_nmos (% um)  1.080   0.038           0.707
===========================  ======  ==============  =====

The PMOS fit rests on 1200 pairs and the NMOS fit on 400. Each size on its own gives the following sigma of
the pair difference and the coefficient that sigma implies.

==========  ============  ========  =======  ============  ========  =============
Size        Model         W/L (um)  Vt (mV)  A_vt (mV um)  Beta (%)  A_beta (% um)
==========  ============  ========  =======  ============  ========  =============
input_pair  sg13_lv_pmos  16/2      0.566    3.204         0.159     0.902
load        sg13_lv_nmos  2/8       1.482    5.928         0.325     1.299
trim_unit   sg13_lv_pmos  0.4/4     2.464    3.117         1.245     1.574
latch_pair  sg13_lv_pmos  8/0.5     1.639    3.278         0.640     1.280
cross_p     sg13_lv_pmos  2/0.3     4.027    3.119         1.145     0.887
cross_n     sg13_lv_nmos  2/0.5     5.295    5.295         0.861     0.861
tail        sg13_lv_pmos  21.6/1    0.633    2.942         0.301     1.400
bias_diode  sg13_lv_pmos  13.2/4    0.419    3.046         0.102     0.741
==========  ============  ========  =======  ============  ========  =============

Only the tail's row differs from the run of 2026-12-25, which had the first drawing's tail of 66/4 um. The
tail's own A_beta went from 1.282 to 1.400 % um, which moved the PMOS A_beta from 1.111 to 1.131 % um, and
the PMOS A_vt moved from 3.119 to 3.117 mV um.

The threshold coefficients agree with the kit's within half a standard error. The beta coefficients are
1.5 to 2.4 times the kit's, and the PMOS sizes alone range from 0.74 to 1.57 % um, so beta mismatch does not
follow one area law at these sizes. The kit also draws a width and a length mismatch (4 nm and 2 nm) that is
not in its beta coefficient and that the fit cannot tell apart from beta.

Hand prediction
---------------

offset_prediction takes the operating point at trim code 32 and sums the terms below at the comparator
input. The latch's offset at its own input is the latch pair's threshold difference plus 0.3 of each
cross-coupled pair's, and it is referred to the comparator input through the preamplifier's DC gain.

=======  =====  ============  ============
Corner   Gain   gm pair (uS)  gm load (uS)
=======  =====  ============  ============
tt       1.420  13.179        9.058
ss_cold  1.409  13.792        9.570
ff_hot   1.454  12.318        8.246
=======  =====  ============  ============

Offset sigma in mV:

=======  ============  =====  =====  ========  ===============  ===============  =====
Corner   Coefficients  Pair   Loads  Trim DAC  Latch, at latch  Latch, referred  Total
=======  ============  =====  =====  ========  ===============  ===============  =====
tt       kit           0.551  0.952  0.173     2.571            1.811            2.126
tt       fitted        0.556  0.975  0.174     2.593            1.826            2.150
ss_cold  kit           0.551  0.961  0.178     2.571            1.825            2.142
ss_cold  fitted        0.555  0.982  0.179     2.593            1.840            2.166
ff_hot   kit           0.551  0.929  0.164     2.571            1.768            2.079
ff_hot   fitted        0.558  0.952  0.166     2.593            1.783            2.104
=======  ============  =====  =====  ========  ===============  ===============  =====

The fitted coefficients raise the total by 0.024 to 0.025 mV, so the gap to the measurement does not come
from the coefficients. The gain is 1.42 at tt rather than the 1.45 in design_notes.rst, which leaves the 2.1
mV unchanged. Against the run of 2026-12-25 on the first drawing's cells, the pair's gm changed by
-0.2%, -2.5% and +3.7% at tt, ss_cold and ff_hot, and the total with the kit's coefficients changed by
0.002, 0.022 and -0.031 mV.

With the kit's coefficients the prediction spans 2.08 to 2.14 mV over the corners and is lowest at ff_hot.
On the present drawing comparator_offset measured 1.53, 1.49 and 1.65 mV at tt, ss_cold and ff_hot (30
samples each, clean-clone CI run of 2026-12-26 started at 03:34 UTC). The prediction is therefore 0.43 to
0.65 mV above the measurement. It also runs the wrong way over the corners, since the measurement is
highest at ff_hot, where the prediction is lowest. The split was run at tt only and says nothing about that
spread.

Offset split
------------

The split and the comparisons in this section and the next come from make offset-split of 2026-12-26,
started at 10:51 UTC, and use the hand prediction above (2.13 mV at tt with the kit's coefficients, 1.81 mV
of it from the latch and 1.11 mV from the pair, loads and trim DAC).

offset_split runs the threshold search of comparator_offset at the middle trim code on variants of the
comparator in which mismatch is switched off in some devices. A device without mismatch is followed by an
unconnected copy that takes its random draws, so every other device keeps the sample it has in the full
comparator, and the run checks this against the full comparator's draws. Seeds 1 to 30 were used.

===========  ===========================================================================
Variant      Mismatch in
===========  ===========================================================================
full         every device
latch        the latch only
outside      the preamplifier, trim DAC and bias, with the latch matched
latch_ideal  the latch only, behind the preamplifier's DC Thevenin equivalent with 1 Ohm
latch_rc     as latch_ideal, with gain / gm pair (108 kOhm)
===========  ===========================================================================

The Thevenin equivalent is the operating-point output voltage plus half the gain times the input on each
output, behind the stated source resistance. The preamplifier's MOS are disconnected and keep only their
draws, and its load capacitors stay.

Thresholds over the 30 samples at tt:

===========  =========  ==========  =================  ===================
Variant      Mean (mV)  Sigma (mV)  95% interval (mV)  Sigma at latch (mV)
===========  =========  ==========  =================  ===================
full         -0.338     1.518       1.209 to 2.042
latch        -0.258     1.326       1.056 to 1.784     1.883
outside      -0.558     0.776       0.618 to 1.044
latch_ideal  -0.271     1.259       1.003 to 1.693     1.788
latch_rc     -0.248     1.327       1.056 to 1.784     1.884
===========  =========  ==========  =================  ===================

comparator_offset's 1.53 mV at tt on the drawn comparator (clean-clone CI run of 2026-12-26) lies inside
the interval of the full variant. The difference between the two was not traced further.

The parts add. The full threshold minus the latch and outside thresholds has a sigma of 0.060 mV, and the
latch and outside thresholds correlate by -0.012. That difference has a mean of 0.48 mV. It should be the
nominal threshold with its sign changed, because each of the three variants contains the nominal threshold
once, but the nominal threshold was not simulated on the present cells. latch_rc follows the latch behind
the real preamplifier with a slope of 0.999 and a correlation of 0.999, and the latch follows latch_ideal
with a slope of 1.051. The preamplifier's output resistance therefore raises the latch's share by about 5%,
and the RC stand-in reproduces it.

Where the gap comes from
------------------------

The hand prediction at tt splits into 1.81 mV from the latch and 1.11 mV from the pair, loads and trim DAC.
The split measured 1.33 and 0.78 mV for the same parts. offset_split also regresses each variant's
thresholds on the drawn threshold differences of the five pairs that the hand prediction names. The table
gives the magnitude of each slope at the comparator input, since the hand prediction has no signs. Its
standard error was computed from the draws and thresholds of the same 30 samples. The last two columns give
each pair's contribution, the slope times the kit's sigma of that pair's threshold difference.

==========  =======  ============  ==============  ==============  ==============  =========  ==========
Pair        Variant  Hand (mV/mV)  Split (mV/mV)   Kit sigma (mV)  Drawn rms (mV)  Hand (mV)  Split (mV)
==========  =======  ============  ==============  ==============  ==============  =========  ==========
input pair  outside  1.000         1.033 +- 0.097  0.550           0.573           0.55       0.57
loads       outside  0.687         0.644 +- 0.052  1.379           1.015           0.95       0.89
latch pair  latch    0.704         0.642 +- 0.089  1.556           1.360           1.10       1.00
cross p     latch    0.211         0.129 +- 0.024  4.017           4.784           0.85       0.52
cross n     latch    0.211         0.045 +- 0.022  5.515           5.297           1.16       0.25
==========  =======  ============  ==============  ==============  ==============  =========  ==========

The regression leaves a residual sigma of 0.624 mV in the latch variant and 0.273 mV in the outside variant,
which covers the trim DAC, the tail and every other device the hand prediction leaves out. With the kit's
sigmas for the five pairs and these residuals, the regressions give 1.31 mV for the latch, 1.09 mV for the
outside part and 1.71 mV for the full comparator. The latch_ideal and latch_rc regressions give the same
slopes as the latch one within their standard errors. offset_split prints the slopes and residuals, and the
standard errors were computed from the same draws and thresholds in a separate step.

From these runs the gap has two causes.

- The hand prediction overstates the latch. It refers 0.3 of each cross-coupled pair's threshold difference
  to the latch input, but the NMOS cross pair moves the threshold by only 0.045 mV per mV at the comparator
  input against 0.211, and the PMOS cross pair by 0.129. The NMOS cross pair alone makes 1.16 mV of the
  hand's 1.81 mV and about 0.25 mV in the simulation. The latch pair itself is within one standard error of
  the hand value, and the regression residual of 0.62 mV, which holds the latch devices outside the three
  pairs, is not in the hand prediction. The result is 1.31 mV for the population against 1.81 mV by hand,
  and 1.33 mV in the sample.
- The outside part is low in this sample rather than in the formula. Its slopes agree with the hand values
  within their standard errors, and with the kit's sigmas they give 1.09 mV against 1.11 mV by hand. The
  loads' threshold differences in seeds 1 to 30 have an rms of 1.015 mV against the kit's sigma of 1.379 mV
  (1.482 mV in the fit's 200 pairs of that size), and that accounts for most of the drop to 0.78 mV.

The regression on the full variant, with five slopes from 30 samples, gives a smaller slope for the input
pair (0.647 +- 0.234) than the outside variant does, and a slope for the loads (0.723 +- 0.129) within one
standard error of it. The population estimate for the whole comparator is 1.71 mV from the full regression
and 1.70 mV from the latch and outside regressions together. Both stay well below the 2.13 mV of the hand
prediction, and the difference is carried by the cross-coupled pairs of the latch.
