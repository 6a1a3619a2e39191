# rotsar

rotsar is a 10-bit, 50 kS/s differential SAR ADC in IHP SG13G2 for the biosignal channel of a wearable
sensor chip. It draws under 3 uW. The input is sampled on the top plates of two binary cap_cmim arrays,
which are then switched down one group at a time (monotonic switching). A PMOS-input preamplifier,
powered only while a decision is pending, drives a StrongARM latch. After reset the SAR engine shorts the
comparator inputs and searches a 6-bit current trim into the preamplifier load, so the comparator offset is
cancelled before the first sample.

```
 vip --1k--[bootstrap]--+-- top_p --[cdac P]-- vref, dac_p[8:0]
                        |      |
                   cal_short  [preamp + trimdac]--[StrongARM + NOR SR]-- cmp, valid --> SAR engine (RTL, d_cosim)
                        |      |                                                        |  code[9:0] done cal_done
 vin --1k--[bootstrap]--+-- top_n --[cdac N]-- vref, dac_n[8:0]                         |  sample cal_short dac_* trim[5:0] half latch_clk pre_en
 ibias --[bias mirror]-- preamp tail, trim unit current
```

## Results

The comparator (preamplifier, trim DAC and latch) is drawn, and every comparator row runs on the netlist
that Magic extracts from it (doc/layout.rst). The rest of the converter is schematic, transistor level
with junction areas and estimated wire loads. The model is not built. No whole CI run exists on the drawn
comparator yet, because its extracted netlist makes the 30-sample benches about ten times slower than
before (signoff/pending, ci_time). The figures below come from `signoff sim` runs of single benches on
2026-12-25, each named in the last column. signoff marks them as met on the schematic because the bias
mirror, the sampling switches and the arrays are not drawn.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| decision time at 1 mV overdrive | 400 ns at ss_cold | 91.6 ns | 99.0 ns | | signoff sim decision |
| preamplifier noise, estimate from .noise | 400 uV | 183 | | | signoff sim preamp_noise |
| comparator noise, preamplifier and latch, estimate | 450 uV (stretch 310) | 264 | | 301 | signoff sim comparator_noise |
| decisions lost in latch reset, four clocks | 0 | 0 | 0 | | signoff sim latch_hold |
| differential hold droop over 16 us | 0.4 mV | 0.015 | | | signoff sim sample_hold |
| top-plate step of bits p8 and n3, smaller | 0.9 | 0.932 | | | signoff sim sample_hold |
| trim span up and down, smaller of 2 mismatch samples | 20 mV | 30.8 and 30.9 | 27.9 and 28.6 | 33.4 and 34.6 | signoff sim comparator_offset --samples 2 |
| residual offset after calibration, largest of the mismatch samples | 1.5 mV | 0.53 (19 samples) | 0.47 (2) | 0.47 (2) | signoff sim calibration --samples 19 at tt, 2 at the corners |
| offset shift from 0.45 V to 0.05 V, largest of the mismatch samples | 0.6 mV | 0.06 (19) | 0.06 (2) | 0 (2) | signoff sim calibration --samples 19 at tt, 2 at the corners |
| drawn cell alone, wrong decisions at +-2 mV | 0 | 0 | | | signoff run signoff/comparator.toml |
| idle power, clock stopped and reset held | 0.3 uW | 0.24 | | | signoff sim idle_power |

The decision time is counted from the start of the comparison, after a full-scale decision of the other
sign, until the preamplifier's output has reached 90% of its settled value, plus the latch's own time to
valid. It is the slower of 1 mV above and 1 mV below the threshold. The residual offset is the larger of
the thresholds at 0.45 V and 0.05 V input common mode after the start-up search. The threshold search
resolves 0.0625 mV, so an offset shift of 0 means less than one step. Every crossing of the supply,
temperature and process ranges that CI does not run met the decision, noise, latch and hold rows
(doc/crossings.rst, make crossings).

The hand prediction of the offset sigma before trim, with mismatch coefficients fitted from our own runs,
is 2.15 mV at tt and ss_cold and 2.14 mV at ff_hot (input pair 0.56 mV, loads 0.97 mV, trim DAC 0.17 mV
and the latch 1.83 mV referred through a gain of 1.42). The 30-sample split at tt on the schematic gives
1.54 mV with mismatch in every device and 1.46 mV with mismatch in the latch alone. The latch's share is
smaller than the hand sum assumes, because its cross-coupled pairs move the threshold less (doc/mismatch.rst,
make mismatch-fit and python3 -m rotsar.offset_split).

The conversion bench does not run on the drawn comparator yet: its co-simulation logs a time reversal in
the Icarus shim at 14.17 us, and signoff counts the run as not measured (signoff/pending, conversion_cosim).

The first cut, with the comparator from its schematic, gave these figures in its CI run of 2026-12-25
(`.ci/run` on a clean clone, verdict SIGNOFF OPEN with only the unbuilt rows open). They are kept until
the drawn comparator has a whole CI run.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| conversion code error after endpoint fit | 2 LSB | 0.08 | 0.52 | 0.52 |
| analog power at 50 kS/s | 3 uW (stretch 2) | 0.99 | 0.88 | 1.20 |
| comparator offset before trim, sigma of 30 | 5 mV | 1.40 | 1.13 | 2.06 |
| trim span up, smallest of 30 | 20 mV | 29.1 | 26.9 | 32.5 |
| trim span down, smallest of 30 | 20 mV | 30.1 | 28.0 | 33.6 |
| residual offset after calibration, largest of 30 | 1.5 mV | 0.97 | 0.41 | 0.97 |
| preamplifier noise, estimate from .noise | 400 uV | 251 | 232 | 276 |
| idle power, clock stopped and reset held | 0.3 uW | 0.24 | | |
| model SNDR | 57 dB (stretch 59) | not built | | |

The noise figures are estimates from .noise, because ngspice has no periodic noise analysis. Every figure
not met and every part not built yet is in signoff/pending.

## Using it

Two commands do all the set-up on a fresh machine with the tools listed below. The first runs the
whole converter at the typical corner, the second runs the tests and the whole sign-off:

    make converter
    make test

`make test` runs the pytest tests of the measurement scripts and the layout rule scripts (LU.b tie
distance and wide-line spacing, which the kit's KLayout deck does not hold), then `signoff run` on each
configuration in signoff/. CI runs `.ci/run`, which installs what is missing and calls `make test`. The
make targets mismatch-fit, crossings, neighbours and short-fault run outside CI, and their results are
kept in doc/.

The project needs these tools on the machine: ngspice 45 with XSPICE and the Icarus co-simulation library
(ivlng), Icarus Verilog 13, KLayout 0.30 with its Python module, Python 3 with NumPy, the IHP SG13G2 kit
under PDK_ROOT, and `signoff`, the sign-off command that judges every row and runs Magic and netgen for
the drawn comparator. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; rotsar_cdac.spice and rotsar_trimdac.spice are written by the scripts beside them |
| layout/ | the comparator's layout script and the picture of its layout, written by snapshot.py |
| rtl/rotsar_sar.sv | SAR engine, compiled by the Makefile for ngspice's d_cosim |
| benches/ | ngspice decks, and the co-simulation of the engine (rotsar_logic.inc) |
| rotsar/ | measurement and command-bench scripts |
| tests/ | pytest tests of the scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, layout, mismatch and crossings notes |
