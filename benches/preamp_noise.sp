* rotsar preamplifier input-referred noise from .noise, loaded by the latch and the trim DAC at code 32
* KLU gives wrong .noise results, so the Sparse 1.3 solver is selected.
.option sparse

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
iref ibias avss 200n
Xbias ibias vbp dvdd avdd avss rotsar_bias

* INPUTS
* The 1 kOhm source resistors are made silent, because their noise belongs to the driver and not to the preamplifier.
vsource_p source_p avss dc {vcm} ac 1
vsource_n source_n avss dc {vcm}
rsource_p source_p vip 1k noisy=0
rsource_n source_n vin 1k noisy=0
* Plain capacitors stand for the arrays, because the 55 mOhm series resistor of the kit's cap_cmim
* made a femtosecond node on the plates that stopped some transients with a too small timestep.
carray_p vip avss 3.2p
carray_n vin avss 3.2p

* CONTROLS
* Latch held in reset with the preamplifier enabled, the state in which its outputs settle.
vclock latch_clk avss {vdd}
venable pre_en avss {vdd}
vshort cal_short avss 0
vtrim5 trim5 avss {vdd}
vtrim4 trim4 avss 0
vtrim3 trim3 avss 0
vtrim2 trim2 avss 0
vtrim1 trim1 avss 0
vtrim0 trim0 avss 0
vhalf half avss 0

Xcomparator vip vin cal_short pre_en latch_clk trim5 trim4 trim3 trim2 trim1 trim0 half vbp
+ cmp valid avdd avss rotsar_comparator

.control
ac lin 1 1 1
let dc_gain = abs(v(xcomparator.outp) - v(xcomparator.outn))
set dc_gain = "$&dc_gain"
print dc_gain

noise v(xcomparator.outp, xcomparator.outn) vsource_p dec 20 1 1G
setplot noise2
let noise_uv = 1e6 * onoise_total / $dc_gain
print noise_uv
quit
.endc
.end
