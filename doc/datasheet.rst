rotsar datasheet
================

rotsar is a 10-bit, 50 kS/s differential SAR ADC in IHP SG13G2 for the biosignal channel of a wearable
sensor chip. The input is sampled on the top plates of two binary cap_cmim arrays of 512 units, which are
then switched down one group at a time from the reference (monotonic switching), so the MSB is decided
with no switching at all. A PMOS-input preamplifier, powered only while a decision is pending, drives a
StrongARM latch with a NOR SR latch behind it. After reset the SAR engine shorts the comparator inputs and
searches a 6-bit current trim into the preamplifier's loads, so the comparator's offset is cancelled
before the first sample.

Every figure below names the run that made it and whether it comes from the transistors (the extracted
comparator with the schematic switches, arrays and bias), from the comparator's extracted netlist alone,
from the real-number model with block parameters of the same corner, or from the logic in Icarus and the
stock OpenROAD flow. Noise figures are estimates from .noise, because ngspice has no periodic noise
analysis and its devices are silent in a transient.

Summary
-------

The figures are from the clean-clone CI run of 2026-12-27 started at 02:32 UTC unless named otherwise,
at the typical corner (tt, 1.2 V, 27 C) with the worst of the three CI corners beside them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - worst corner
     - Source
   * - resolution and rate
     - 10 bits, 50 kS/s
     -
     - design
   * - full scale, differential
     - +-0.750 V
     - +-0.747 V (ff_hot)
     - transistors
   * - code error at eight DC levels, after the gain fit
     - 0.24 LSB
     - 0.98 LSB (ss_cold)
     - transistors
   * - SNDR at -1 dBFS, 4096 points
     - 58.84 dB
     - 58.77 dB (ff_hot)
     - model
   * - ENOB
     - 9.48
     -
     - model
   * - analog power at 50 kS/s
     - 1.69 uW
     - 2.14 uW (ff_hot)
     - transistors
   * - logic power at 600 kHz
     - 3.50 uW
     -
     - stock flow, estimate
   * - offset before trim, sigma of 30 samples
     - 1.53 mV
     - 1.65 mV (ff_hot)
     - extracted comparator
   * - residual offset after calibration, largest of 30 samples
     - 0.78 mV
     - 1.16 mV (ff_hot)
     - extracted comparator and engine
   * - decision time at 1 mV overdrive
     -
     - 84.6 ns (ss_cold)
     - extracted comparator
   * - comparator noise, estimate from .noise
     - 271 uV rms
     - 304 uV (ff_hot)
     - extracted comparator

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Description
   * - vip, vin
     - analog in
     - differential input at 0.45 V common mode, each driven through 1 kOhm
   * - vref
     - analog in
     - 0.8 V reference, the supply of the bottom-plate drivers
   * - ibias
     - analog in
     - 200 nA drawn out of the pin, flowing from avdd
   * - clk
     - in
     - 600 kHz, 50% duty
   * - rst_n
     - in
     - active-low reset, asynchronous assertion, holds the sampling switches open; calibration starts
       when it is released
   * - code[9:0]
     - out
     - offset binary, 512 is zero differential input
   * - done
     - out
     - high for one clock cycle when code is new
   * - cal_done
     - out
     - high from the end of calibration until reset
   * - avdd, avss
     - supply
     - analog supply, 1.08 to 1.32 V
   * - dvdd, dvss
     - supply
     - logic and the interface buffers, same range

Analog power is the power drawn from avdd and vref, the bias current included. The logic's power is given
apart, from the stock flow.

Operation
---------

A conversion takes 12 cycles of the 600 kHz clock. The latch fires on the falling edge and the engine
registers its decision on the next rising edge, where it also switches the next group, so the comparator
has half a period (833 ns) to decide.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Cycle
     - Action
   * - 0
     - track: sample high, every bottom plate at vref
   * - 1
     - sample falls on the rising edge, the MSB is decided at the falling edge
   * - 2 to 10
     - the group of the side that was higher switches to avss (256 units in cycle 2 down to 1 unit in
       cycle 10), and the next bit is decided
   * - 11
     - the last bit is registered, code is updated and done pulses, the plates return to vref and tracking
       starts

The preamplifier and the trim DAC are enabled from the rising edge of a comparison cycle until the latch
reports valid, and their outputs are equalised while they are off, so every comparison starts from the
same state. The plates' common mode falls from 0.45 V to about 0.07 V during a conversion.

The full scale is set by the reference and the top-plate parasitic, 0.8 V x C/(C + Cp), where Cp includes
the comparator's input. The top-plate parasitic, the comparator's input included, is about 6% of
the array, so the full scale is +-0.750 V at tt (+-0.752 V at ss_cold and +-0.747 V at ff_hot), short of
the specification's +-0.8 V (signoff/pending, full_scale). One LSB is 1.47 mV at tt.

Calibration
-----------

While rst_n is low, sample is low (hold), so the boost capacitors of both sampling switches charge. rst_n
is synchronised by two flip-flops, and the switches stay in hold until the third rising edge after its
release, at least two clock periods. The engine then tracks the inputs for one full cycle, opens the
sampling switches and closes cal_short, and the plates settle to the input common mode for two cycles
whatever the differential input. The trim code starts at 32 and is searched from bit 5 down to bit 0:
bits 5 to 2 take one comparison each and bits 1 and 0 a 3 of 5 majority. During the search the half unit
adds half a trim step, so the search rounds instead of truncating. cal_done rises on the 20th rising edge
after rst_n is released (33.3 us), the first sample is taken on the 22nd and the first done pulses on the
32nd. No done pulse comes before cal_done.

During the search the plates' common mode is 0.4473 to 0.4479 V at tt, 0.4483 to 0.4489 V at ss_cold and
0.4457 to 0.4463 V at ff_hot, with 0.45 V at the inputs and 0.7 V of differential input held through
calibration (calibration bench from power-up, 30 samples a corner).

The model bench runs the search 30,000 times at each corner with that corner's comparator noise and
trim step, over offsets drawn with a sigma of 5 mV. One search at tt left more than 1.5 mV (1.55 mV, a
noisy decision of bit 5 at the 31/32 carry), none at ss_cold and ff_hot (the largest 1.18 and 1.49 mV),
which is below one in 3,000, so bits 5 to 2 keep one comparison each.

Results
-------

Transistor and extracted-comparator figures are from the clean-clone CI run of 2026-12-27 started at 02:32
UTC. The whole-converter rows run the extracted comparator with the schematic switches, arrays and bias;
the other comparator rows run the extracted comparator alone, with a plain capacitor for each array.
Mismatch figures come from 30 fixed-seed samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - code error, eight DC levels, nominal
     - 2 LSB
     - 0.24
     - 0.98
     - 0.18
   * - code error, 3 mismatch samples, largest
     - 2 LSB
     - 0.78 (3)
     - 
     - 
   * - full scale
     - +-0.8 V
     - 0.7500 V
     - 0.7523 V
     - 0.7470 V
   * - analog power at 50 kS/s (uW)
     - 3 at tt
     - 1.69
     - 1.42
     - 2.14
   * - offset before trim, sigma (mV)
     - 5
     - 1.53
     - 1.49
     - 1.65
   * - trim span up, smallest (mV)
     - 20
     - 28.8 (30)
     - 27.2 (30)
     - 30.8 (30)
   * - trim span down, smallest (mV)
     - 20
     - 29.8 (30)
     - 28.6 (30)
     - 31.8 (30)
   * - residual after calibration, largest (mV)
     - 1.5
     - 0.78 (30)
     - 0.91 (30)
     - 1.16 (30)
   * - offset shift 0.45 to 0.05 V, largest (mV)
     - 0.6 (project)
     - 0.062 (30)
     - 0.062 (30)
     - 0.062 (30)
   * - decision time at 1 mV (ns)
     - 400 at ss_cold
     - 
     - 84.6 (2)
     - 
   * - preamplifier noise, estimate (uV)
     - 400
     - 194
     - 184
     - 207
   * - comparator noise, estimate (uV)
     - 450 (project)
     - 271 (2)
     - 240 (2)
     - 304 (2)
   * - hold droop over 16 us (mV)
     - 0.4 (project)
     - 0.009
     - 0.042
     - 0.024
   * - array gain C/(C+Cp)
     - 0.9 (project)
     - 0.939
     - 0.942
     - 0.935
   * - decisions lost in latch reset
     - 0 (project)
     - 0
     - 0
     - 0
   * - model SNDR (dB)
     - 57 (stretch 59)
     - 58.84
     - 59.07
     - 58.77
   * - model against transistors (LSB)
     - 1
     - 1
     - 1
     - 0

- The code error is taken against the line through code centres, 511.5 + g v, with only the gain g
  fitted from the two end levels, so offset counts.
- The residual offset is the larger of the thresholds at 0.45 V and 0.05 V input common mode after the
  start-up search, found to 62.5 uV.
- The decision time is counted from the start of the comparison, after a full-scale decision of the other
  sign, until the preamplifier's output has reached 90% of its settled value, plus the latch's own time to
  valid, the slower of 1 mV above and below the threshold.
- The noise figures are estimates from .noise. The comparator's noise adds the latch's integration noise,
  referred through the preamplifier's measured gain, to the preamplifier's, at 0.45 and 0.05 V common
  mode. The latch's part comes from a schematic copy of the latch's tail and input pair at its
  integration bias, over the window of the extracted latch.
- The model's parameters are taken at each corner from block runs of that corner (doc/design_notes.rst,
  Model and logic). Its SNDR uses the comparator's noise estimate from .noise and kT/C noise. The model
  holds no capacitor mismatch.

The logic's figures come from the same run: the self-checking testbench around the model made
1079 checks with no failure, the Icarus reset test found no unknown output, and the stock OpenROAD
flow on sg13g2_stdcell routed the engine with no violation, a worst setup slack of 97.6 ns and a worst
hold slack of 0.09 ns over the slow and fast corners with a 5% derate read back from the timer.

Figures
-------

.. figure:: plots/spectrum_tt.png

   Spectrum of the model at tt, 16384 points at -1 dBFS, with the comparator's noise estimate and kT/C
   noise (make model-records on the model bench's run of 2026-12-26, doc/model_records.rst).

.. figure:: plots/linearity_tt.png

   DNL and INL of the model at tt by code density, 65536 points of a sine overdriven to 1.02 of full
   scale (the same run).

.. figure:: plots/offsets_tt.png

   Offset before trim and residual after calibration of the extracted comparator, 30 samples at tt
   (clean-clone CI run of 2026-12-26 started at 03:34 UTC; python3 -m rotsar.plots).

.. figure:: ../layout/rotsar_comparator.png

   The drawn comparator (preamplifier, trim DAC and latch), 24189 um2, from layout/rotsar_comparator.py
   (make snapshot).

Power and figure of merit
-------------------------

The analog power at 50 kS/s, from avdd and vref with the bias current and the reference charge, is
1.69 uW at tt, 1.42 uW at ss_cold and 2.14 uW at ff_hot (transistors). With the clock stopped and
reset held it is 0.24 uW, the bias and leakage.

The logic's power at 600 kHz is an estimate from OpenSTA's report_power on the routed engine at the typical
Liberty corner, with cmp and valid toggling half as often as the clock. It reads 3.50 uW, of which 2.39 uW is
the flip-flops, nearly all of it internal power at the clock, and 0.53 uW the clock tree. The analog power
alone meets the headline of under 3 uW, and with the logic the whole macro draws about 5.2 uW at tt. Gating the engine's clock is
left for a later change.

The Walden figure of merit, P / (2^ENOB fs), with the model's SNDR at tt (58.84 dB, ENOB 9.48)
and the analog power at tt, is 47 fJ per conversion step, and 145 fJ with the logic's estimate.

Limits of this release
----------------------

Everything that is not met is listed in signoff/pending, with the attempts at each in doc/attempts/.

- The full scale is +-0.750 V at tt, not the specification's +-0.8 V, because of the top-plate parasitic.
- The residual offset after calibration is inside the specification's 1.5 mV but reaches 1.16 mV at
  ff_hot against the plan's 0.9 mV. In an earlier run its largest, 1.34 mV, came from a trim step widened
  by mismatch at the 31/32 carry.
- At ss_cold the latch can settle undecided when its input lies within 62.5 uV of its threshold, and then
  keeps the previous decision.
- The input pair has less headroom than planned at 0.05 V common mode at the sf crossing, where the gain
  falls 7.8% (doc/crossings.rst).
- The model SNDR stretch of 59 dB is met at ss_cold only.
- CI takes about 70 minutes on 8 cores against the aim of 30.
- The logic's power is not part of any row and is larger than the analog power.
