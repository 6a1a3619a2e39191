# rotsar

rotsar is a 10-bit, 50 kS/s differential SAR ADC in IHP SG13G2 for the biosignal channel of a wearable
sensor chip. The input is sampled on the top plates of two binary cap_cmim arrays, which are then switched
down one group at a time (monotonic switching). A PMOS-input preamplifier, powered only while a decision
is pending, drives a StrongARM latch. After reset the SAR engine shorts the comparator inputs and searches
a 6-bit current trim into the preamplifier load, so the comparator offset is cancelled before the first
sample.

At tt the analog part draws 1.69 uW at 50 kS/s (conversion bench). OpenSTA puts the logic at 3.50 uW at
its 600 kHz clock, an estimate with the default switching activity, so the whole macro draws about 5.2 uW
at tt today, not the specification's under 3 uW. The logic's power is the next work.

```
 vip --1k--[bootstrap]--+-- top_p --[cdac P]-- vref, dac_p[8:0]
                        |      |
                   cal_short  [preamp + trimdac]--[StrongARM + NOR SR]-- cmp, valid --> SAR engine (RTL, d_cosim)
                        |      |                                                        |  code[9:0] done cal_done
 vin --1k--[bootstrap]--+-- top_n --[cdac N]-- vref, dac_n[8:0]                         |  sample cal_short dac_* trim[5:0] half latch_clk pre_en
 ibias --[bias mirror]-- preamp tail, trim unit current
```

## Results

The comparator (preamplifier, trim DAC and latch) is drawn, 283 transistors and 4 capacitors in 24189 um2, and the benches
that hold it simulate the netlist that Magic extracts from the drawing (doc/layout.rst). The one part
that does not is the latch's integration noise in comparator_noise, which comes from a schematic copy of
the latch front end. The rest of the converter (sampling switches, arrays, bias mirror) is schematic,
transistor level with junction areas and estimated wire loads, which is why signoff marks each row as met
on the schematic. The real-number model (rtl/rotsar_model.sv) takes its parameters from block runs of the
same corner, and the SAR engine goes through the stock OpenROAD flow. The Source column names what each
row runs on. The datasheet, doc/datasheet.rst, gives every figure with its source.

The figures below come from the clean-clone CI run of 2026-12-27 started at 02:32 UTC (`HOME=$(mktemp -d)
bash .ci/run`, 8 cores, 4005 s and 420 CPU-minutes, signoff/comparator.toml SIGNOFF PASS and signoff/rotsar.toml
SIGNOFF PASS). Sample counts are in brackets. The logic rows have no analog corner, so their single
figure is in the tt column.

| Row | Source | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| code error after the endpoint gain fit, nominal | schematic, extracted comparator | 2 LSB | 0.24 | 0.98 | 0.18 |
| code error, 3 mismatch samples, largest | schematic, extracted comparator | 2 LSB | 0.78 (3) |  |  |
| analog power at 50 kS/s | schematic, extracted comparator | 3 uW at tt (stretch 2) | 1.69 | 1.42 | 2.14 |
| full scale fitted by the conversion bench | schematic, extracted comparator | +-0.8 V | 0.750 | 0.752 | 0.747 |
| offset before trim, sigma | extracted comparator | 5 mV | 1.53 (30) | 1.49 (30) | 1.65 (30) |
| trim span up, smallest | extracted comparator | 20 mV | 28.8 (30) | 27.2 (30) | 30.8 (30) |
| trim span down, smallest | extracted comparator | 20 mV | 29.8 (30) | 28.6 (30) | 31.8 (30) |
| residual offset after calibration, largest | schematic, extracted comparator | 1.5 mV | 0.78 (30) | 0.91 (30) | 1.16 (30) |
| offset shift 0.45 V to 0.05 V, largest | schematic, extracted comparator | 0.6 mV | 0.062 (30) | 0.062 (30) | 0.062 (30) |
| decision time at 1 mV overdrive, slower sign | extracted comparator | 400 ns at ss_cold (target 100) |  | 84.6 (2) |  |
| preamplifier noise, estimate | extracted comparator | 400 uV | 194 | 184 | 207 |
| comparator noise, preamplifier and latch, estimate | extracted comparator, latch front end schematic | 450 uV (stretch 310) | 271 (2) | 240 (2) | 304 (2) |
| decisions lost in latch reset, 1 mV either side of the threshold, four clocks | extracted comparator | 0 | 0 | 0 | 0 |
| differential hold droop over 16 us | schematic, extracted comparator | 0.4 mV | 0.009 | 0.042 | 0.024 |
| array gain C/(C+Cp), smaller of bits p8 and n3 | schematic, extracted comparator | 0.9 | 0.939 | 0.942 | 0.935 |
| idle power, clock stopped and reset held | schematic, extracted comparator | 0.3 uW at tt | 0.24 |  |  |
| model SNDR at -1 dBFS, noise from .noise estimates | model | 57 dB (stretch 59) | 58.84 | 59.07 | 58.77 |
| model search: searches of 30,000 above 1.5 mV | model | 1 in 3,000 | 1 (worst 1.55 mV) | 0 (worst 1.18 mV) | 0 (worst 1.49 mV) |
| model against transistors, largest code difference | model against schematic, extracted comparator | 1 LSB | 1 | 1 | 0 |
| failed checks of the self-checking testbench around the model | Icarus, model | 0 | 0 |  |  |
| checks made by that testbench | Icarus, model | at least 1 | 1079 |  |  |
| outputs unknown after reset | Icarus | 0 | 0 |  |  |
| outputs off their reset level while reset is held | Icarus | 0 | 0 |  |  |
| violations after detailed routing | logic flow | 0 | 0 |  |  |
| worst setup slack over the flow's slow and fast corners | logic flow | at least 0 ns | 97.58 |  |  |
| worst hold slack over the flow's slow and fast corners | logic flow | at least 0 ns | 0.09 |  |  |
| derate read back from the timer | logic flow | at least 5% | 5.0 |  |  |
| logic power at 600 kHz, OpenSTA estimate with default activity | logic flow | no row yet (uW) | 3.50 |  |  |

- The code error is taken against the line through code centres, 511.5 + g v, with the 511/512 transition
  at zero and only the gain g fitted from the two end levels, so offset counts.
- The full scale is 0.8 V x C/(C+Cp), where Cp is the top-plate parasitic with the comparator's input.
  The specification's +-0.8 V is not reached (signoff/pending, full_scale).
- The decision time is counted from the start of the comparison, after a full-scale decision of the other
  sign, until the preamplifier's output has reached 90% of its settled value, plus the latch's own time to
  valid, the slower of 1 mV above and below the threshold.
- The residual offset is the larger of the thresholds at 0.45 V and 0.05 V input common mode after the
  start-up search, found to 62.5 uV. The calibration bench runs the search from power-up, with the
  arrays on vref and reset falling before the first clock edge, as the converter starts on a chip. An offset shift of 0 means less than one search step.
- The noise figures are estimates from .noise, because ngspice has no periodic noise analysis, and so is
  the model's SNDR, which uses them.
- The logic's power is OpenSTA's report_power on the routed engine at the typical Liberty corner, with
  the switching activity that the read-back sets by default. No row holds the logic's power or the whole
  macro's yet.
- The hand prediction of the offset sigma before trim, with mismatch coefficients fitted from the project's
  own runs, is 2.15 mV at tt (doc/mismatch.rst). The mismatch fit and split, the neighbour thresholds, the
  short-fault run and the crossings, with two crossings at 1.32 V added, were run again on the present
  drawing on 2026-12-26 (doc/mismatch.rst, doc/calibration_runs.rst, doc/crossings.rst).

Every figure not met and every part not built yet is in signoff/pending, with the attempts at each in
doc/attempts/.

## Using it

Two commands do all the set-up on a fresh machine with the tools listed below. The first runs the
whole converter at the typical corner, the second runs the tests and the whole sign-off:

    make converter
    make test

`make test` runs the pytest tests of the measurement scripts, then `signoff run` on each configuration in
signoff/. CI runs `.ci/run`, which installs what is missing and calls `make test`. The make targets
mismatch-fit, crossings, neighbours, short-fault, model-records and logic-flow run outside CI, and their
results are kept in doc/.

The project needs these tools on the machine: ngspice 45 with XSPICE and the Icarus co-simulation library
(ivlng), Icarus Verilog 13, KLayout 0.30 with its Python module, OpenROAD-flow-scripts under FLOW_HOME with
its ihp-sg13g2 platform (Yosys and OpenROAD), Python 3 with NumPy and matplotlib, the IHP SG13G2 kit under
PDK_ROOT, and `signoff`, the sign-off command that judges every row and runs Magic and netgen for the drawn
comparator. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending, which CI prints.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; rotsar_cdac.spice and rotsar_trimdac.spice are written by the scripts beside them |
| layout/ | the comparator's layout script and the picture of its layout, written by snapshot.py |
| rtl/ | the SAR engine (rotsar_sar.sv), compiled by the Makefile for ngspice's d_cosim, and the real-number model of the analog part (rotsar_model.sv) |
| flow/ | the engine's run through the stock OpenROAD flow: settings, SDC and the read-back of slack and power |
| benches/ | ngspice decks, the co-simulation of the engine (rotsar_logic.inc) and the SystemVerilog testbenches of the engine and the model |
| rotsar/ | measurement and command-bench scripts |
| tests/ | pytest tests of the scripts, test inputs (cases/) and the planted faults (faults/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, layout, mismatch, crossings and model records, and the attempts at each unmet item (attempts/) |
