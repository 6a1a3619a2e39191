* rotsar comparator as drawn: one decision each way at 2 mV, mid trim code

* Each transient runs two comparisons, as in the decision bench. The first decides a full-scale input of
* the other sign at the clock fall at 0.5 us, after which valid switches the preamplifier off until the
* next rise. The input steps at the rise at 1.333 us, and the latch fires at 2.167 us.
.param half_period={0.5/600k} first_fall=0.5u
.param start={first_fall+half_period} last_fall={first_fall+2*half_period}

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
* The bias cell is not drawn. Its diode stands in, with the sizes of cells/rotsar_bias.spice (a test
* compares them): the enable switches are on in a conversion and carry no current, so vbp sees the
* diode's own impedance and gate capacitance, as it does from the bias cell.
iref vbp avss 200n
Xdiode vbp vbp avdd avdd sg13_lv_pmos w=13.2u l=4u ng=33 as=2.04p ad=2.04p ps=23.8u pd=23.8u
cwire vbp avss 20f

* INPUTS
vsource_p source_p avss {vcm}
vsource_n source_n avss {vcm}
rsource_p source_p vip 1k
rsource_n source_n vin 1k
carray_p vip avss 3.2p
carray_n vin avss 3.2p

* CONTROLS
* The engine drives latch_clk = clk and pre_en = not valid while it compares, each through an
* sg13g2_buf_1 on dvdd. The inverter stands for the engine's gate and its bridge.
vclock clock_in avss pwl(0 {vdd} {first_fall} {vdd} {first_fall+5n} 0 {start} 0 {start+5n} {vdd}
+ {last_fall} {vdd} {last_fall+5n} 0)
xbuffer_clock latch_clk clock_in dvdd avss sg13g2_buf_1
xnot_valid valid_b valid dvdd avss sg13g2_inv_1
xbuffer_enable pre_en valid_b dvdd avss sg13g2_buf_1
xbuffer_short cal_short avss dvdd avss sg13g2_buf_1
xbuffer_trim5 trim5 dvdd dvdd avss sg13g2_buf_1
xbuffer_trim4 trim4 avss dvdd avss sg13g2_buf_1
xbuffer_trim3 trim3 avss dvdd avss sg13g2_buf_1
xbuffer_trim2 trim2 avss dvdd avss sg13g2_buf_1
xbuffer_trim1 trim1 avss dvdd avss sg13g2_buf_1
xbuffer_trim0 trim0 avss dvdd avss sg13g2_buf_1
xbuffer_half half avss dvdd avss sg13g2_buf_1

Xcomparator vip vin cal_short pre_en latch_clk trim5 trim4 trim3 trim2 trim1 trim0 half vbp
+ cmp valid avdd avss rotsar_comparator

.control
save avdd source_p latch_clk valid cmp
op
let supply = v(avdd)
set supply_level = "$&supply"
let common_mode = v(source_p)
set common_mode = "$&common_mode"
let start = 0.5e-6 + 0.5 / 600e3
let preset_end = start - 1e-9
let step_end = start + 2e-9
set preset_end = "$&preset_end"
set step_end = "$&step_end"
destroy all

* DECISIONS
* A decision counts only when valid rose after the last fall and cmp moved away from the preset.
let wrong_decisions = 0
foreach sign 1 -1
  let polarity = $sign
  let level_p = $common_mode - polarity * 0.4
  let level_n = $common_mode + polarity * 0.4
  let trial_p = $common_mode + polarity * 1e-3
  let trial_n = $common_mode - polarity * 1e-3
  set level_p = "$&level_p"
  set level_n = "$&level_n"
  set trial_p = "$&trial_p"
  set trial_n = "$&trial_n"
  alter vsource_p pwl = [ 0 $level_p $preset_end $level_p $step_end $trial_p ]
  alter vsource_n pwl = [ 0 $level_n $preset_end $level_n $step_end $trial_n ]
  tran 1n 2.4u
  let level = $supply_level / 2
  meas tran preset_cmp find v(cmp) at=1.3u
  meas tran cmp_end find v(cmp) at=2.4u
  meas tran valid_end find v(valid) at=2.3u
  if $sign gt 0
    let right_way = (cmp_end gt level) and (preset_cmp lt level)
  else
    let right_way = (cmp_end lt level) and (preset_cmp gt level)
  end
  let miss = 1 - (right_way and (valid_end gt level))
  set miss = "$&miss"
  destroy all
  let wrong_decisions = wrong_decisions + $miss
end
print wrong_decisions
quit
.endc
.end
