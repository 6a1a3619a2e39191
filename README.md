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

All figures come from the schematic (transistor level with junction areas and estimated wire loads). No
block is drawn yet, so no figure comes from an extracted layout, and the model is not built. Unless the
last column says otherwise, a figure comes from the CI run of 2026-12-25 (`.ci/run` on a clean clone,
`signoff run signoff/rotsar.toml`, verdict SIGNOFF OPEN with only the unbuilt rows open).

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| conversion code error after endpoint fit | 2 LSB | 0.08 | 0.52 | 0.52 | CI |
| analog power at 50 kS/s | 3 uW (stretch 2) | 0.99 | 0.88 | 1.20 | tt from CI, the others from signoff sim conversion |
| comparator offset before trim, sigma of 30 | 5 mV | 1.40 | 1.13 | 2.06 | CI |
| trim span up, smallest of 30 | 20 mV | 29.1 | 26.9 | 32.5 | CI |
| trim span down, smallest of 30 | 20 mV | 30.1 | 28.0 | 33.6 | CI |
| residual offset after calibration, largest of 30 | 1.5 mV | 0.97 | 0.41 | 0.97 | CI |
| decision time at 1 mV overdrive | 400 ns at ss_cold | 2.9 | 4.2 | 2.5 | ss_cold from CI, the others from signoff sim decision |
| preamplifier noise, estimate from .noise | 400 uV | 251 | 232 | 276 | CI |
| model SNDR | 57 dB (stretch 59) | not built | | | |

Our own rows, from the plan's budgets and its review:

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| offset shift from 0.45 V to 0.05 V common mode, largest of 30 | 0.6 mV | 0.06 | 0.06 | 0.06 | CI |
| decisions lost in latch reset, four clocks | 0 | 0 | 0 | 0 | CI |
| differential hold droop over 16 us | 0.4 mV | 0.005 | 0.088 | 0.018 | CI |
| idle power, clock stopped and reset held | 0.3 uW | 0.24 | | | CI |

The residual offset is taken as the larger of the thresholds at 0.45 V and 0.05 V input common mode after
the start-up search. The threshold search resolves 0.0625 mV, so an offset shift of 0 means less than one
step. The hand prediction of the offset sigma before trim at tt is 2.1 mV (input pair 0.55 mV, loads
0.95 mV, trim DAC 0.17 mV and the latch 1.8 mV referred through a preamplifier gain of 1.45), against
1.40 mV measured. It uses the kit's mismatch coefficients, which are not yet fitted again from our own runs.
The preamplifier noise is an estimate from .noise, because ngspice has no periodic noise analysis, and the
preamplifier's DC gain beside it is 1.42 to 1.43. Every figure not met and every part not built yet is in
signoff/pending.

## Using it

Two commands do all the set-up on a fresh machine with the tools listed below. The first runs the
whole converter at the typical corner, the second runs the tests and the whole sign-off:

    make converter
    make test

`make test` runs the pytest tests of the measurement scripts, then `signoff run` on each configuration
in signoff/. CI runs `.ci/run`, which installs what is missing and calls `make test`.

The project needs these tools on the machine: ngspice 45 with XSPICE and the Icarus co-simulation library
(ivlng), Icarus Verilog 13, Python 3 with NumPy, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the
sign-off command that judges every row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; rotsar_cdac.spice is written by rotsar_cdac.py |
| rtl/rotsar_sar.sv | SAR engine, compiled by the Makefile for ngspice's d_cosim |
| benches/ | ngspice decks, and the co-simulation of the engine (rotsar_logic.inc) |
| rotsar/ | measurement and command-bench scripts |
| tests/ | pytest tests of the scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and attempt records |
