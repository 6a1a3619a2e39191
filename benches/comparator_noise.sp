* rotsar comparator input-referred noise, preamplifier and latch, an estimate from .noise
* KLU gives wrong .noise results, so the Sparse 1.3 solver is selected.
.option sparse

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
iref ibias avss 200n
Xbias ibias vbp avdd avdd avss rotsar_bias

* INPUTS
* The 1 kOhm source resistors are silent, because their noise belongs to the driver.
vsource_p source_p avss dc {vcm} ac 1
vsource_n source_n avss dc {vcm}
rsource_p source_p vip 1k noisy=0
rsource_n source_n vin 1k noisy=0
* Plain capacitors stand for the arrays, because the 55 mOhm series resistor of the kit's cap_cmim
* made a femtosecond node on the plates that stopped some transients with a too small timestep.
carray_p vip avss 3.2p
carray_n vin avss 3.2p

* CONTROLS
* Latch in reset with the preamplifier on for the noise analyses, then one clock fall for the window.
* Code 31 with the half unit puts 32 units on each side.
vclock clock_in avss pwl(0 {vdd} 20n {vdd} 22n 0)
xbuffer_clock latch_clk clock_in dvdd avss sg13g2_buf_1
xbuffer_enable pre_en dvdd dvdd avss sg13g2_buf_1
xbuffer_short cal_short avss dvdd avss sg13g2_buf_1
xbuffer_trim5 trim5 avss dvdd avss sg13g2_buf_1
xbuffer_trim4 trim4 dvdd dvdd avss sg13g2_buf_1
xbuffer_trim3 trim3 dvdd dvdd avss sg13g2_buf_1
xbuffer_trim2 trim2 dvdd dvdd avss sg13g2_buf_1
xbuffer_trim1 trim1 dvdd dvdd avss sg13g2_buf_1
xbuffer_trim0 trim0 dvdd dvdd avss sg13g2_buf_1
xbuffer_half half dvdd dvdd avss sg13g2_buf_1

Xcomparator vip vin cal_short pre_en latch_clk trim5 trim4 trim3 trim2 trim1 trim0 half vbp
+ cmp valid avdd avss rotsar_comparator

* LATCH FRONT END AT ITS INTEGRATION BIAS
* The latch's tail and input pair (the sizes of rotsar_latch, which a test compares) with their drains
* held at 0.2 V, where the stack nodes sit while the pair integrates. The gates follow the preamplifier's
* output common mode. Its noise is that of the latch while it integrates, since the cross-coupled devices
* are still off then. The drain resistors are silent and only read the differential current.
vfront_gate front_gate avss dc 0.3
vfront_ac front_in front_gate dc 0 ac 1
vfront_drain front_drain avss dc 0.2
Xfront_tail front_top avss avdd avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xfront_p front_p front_in front_top avdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.5p ad=1.5p ps=11u pd=11u
Xfront_n front_n front_gate front_top avdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.5p ad=1.5p ps=11u pd=11u
rfront_p front_p front_drain 1k noisy=0
rfront_n front_n front_drain 1k noisy=0

.control
let gains = vector(2)
let index = 0
foreach common_mode 0.45 0.05
  alter vsource_p dc = $common_mode
  alter vsource_n dc = $common_mode
  op
  let output_common_mode = (v(xcomparator.outp) + v(xcomparator.outn)) / 2
  set output_common_mode = "$&output_common_mode"
  alter vfront_gate dc = $output_common_mode
  destroy all

  * PREAMPLIFIER GAIN AND NOISE
  ac lin 1 1 1
  let preamp_gain = abs(v(xcomparator.outp) - v(xcomparator.outn))
  set preamp_gain = "$&preamp_gain"
  destroy all
  noise v(xcomparator.outp, xcomparator.outn) vsource_p dec 20 1 1G
  let preamp_uv = 1e6 * onoise_total / $preamp_gain
  set preamp_uv = "$&preamp_uv"
  destroy all

  * INTEGRATION WINDOW
  * From the latch's own clock fall to the moment its outputs have risen together to 0.1 V, where the
  * cross-coupled PMOS start to conduct and regeneration takes over.
  tran 5p 30n
  let half_supply = v(avdd)[0] / 2
  let decide_common = (v(xcomparator.xlatch.decide_p) + v(xcomparator.xlatch.decide_n)) / 2
  meas tran window_start when v(xcomparator.xlatch.clock)=$&half_supply fall=1
  meas tran window_end when decide_common=0.1 rise=1
  let window = window_end - window_start
  set window = "$&window"
  destroy all

  * LATCH NOISE OVER THE WINDOW
  * Integrating over a window T weights the input-referred density by sinc^2(pi f T). The noise command
  * leaves its totals current, and the plot before them holds the spectrum.
  noise v(front_p, front_n) vfront_ac dec 20 1k 100G
  setplot previous
  let density = inoise_spectrum
  let argument = pi * frequency * $window
  let weighted = density * density * (sin(argument) / argument) * (sin(argument) / argument)
  let cumulative = integ(weighted)
  let latch_input_uv = 1e6 * sqrt(cumulative[length(cumulative) - 1])
  let latch_uv = latch_input_uv / $preamp_gain
  let comparator_noise_uv = sqrt($preamp_uv * $preamp_uv + latch_uv * latch_uv)
  let window_ns = 1e9 * $window
  echo "common mode $common_mode V"
  print window_ns
  print latch_input_uv latch_uv
  echo "preamp_uv = $preamp_uv"
  echo "preamp_gain = $preamp_gain"
  print comparator_noise_uv
  let gains[index] = $preamp_gain
  let index = index + 1
  destroy all
end

* GAIN AT THE LOW COMMON MODE
* The LSBs are decided near 0.05 V, where the pair has the least headroom.
let gain_drop_percent = 100 * (1 - gains[1] / gains[0])
print gain_drop_percent
quit
.endc
.end
