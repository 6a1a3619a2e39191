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

@SUMMARY@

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
     - active-low reset, asynchronous assertion; calibration starts when it is released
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

rst_n is synchronised by two flip-flops, so calibration starts on the third rising edge after its release.
The engine tracks for one cycle, opens the sampling switches and closes cal_short, and the plates settle to
their common mode for two cycles whatever the differential input. The trim code starts at 32 and is
searched from bit 5 down to bit 0: bits 5 to 2 take one comparison each and bits 1 and 0 a 3 of 5
majority. During the search the half unit adds half a trim step, so the search rounds instead of
truncating. cal_done rises on the 19th rising edge after rst_n is released (31.7 us), the first sample is
taken on the 21st and the first done pulses on the 31st. No done pulse comes before cal_done.

@CALIBRATION@

Results
-------

@RESULTS@

Figures
-------

.. figure:: plots/spectrum_tt.png

   @SPECTRUM_CAPTION@

.. figure:: plots/linearity_tt.png

   @LINEARITY_CAPTION@

.. figure:: plots/offsets_tt.png

   @OFFSETS_CAPTION@

.. figure:: ../layout/rotsar_comparator.png

   The drawn comparator (preamplifier, trim DAC and latch), 24189 um2, from layout/rotsar_comparator.py
   (make snapshot).

Power and figure of merit
-------------------------

@POWER@

Limits of this release
----------------------

@LIMITS@
