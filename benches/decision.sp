* rotsar comparator decision time at 1 mV beyond its threshold, counted from the start of the comparison

* Each transient runs two comparisons. The first decides a full-scale input of the other sign at the
* clock fall at 0.5 us, after which valid switches the preamplifier off until the next rise, as the engine
* does. The input steps and the comparison starts at the rise at 1.333 us, and the latch fires at 2.167 us.
.param half_period={0.5/600k} first_fall=0.5u
.param start={first_fall+half_period} last_fall={first_fall+2*half_period}

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
iref ibias avss 200n
Xbias ibias vbp avdd avdd avss rotsar_bias

* INPUTS
vsource_p source_p avss {vcm}
vsource_n source_n avss {vcm}
rsource_p source_p vip 1k
rsource_n source_n vin 1k
* Plain capacitors stand for the arrays, because the 55 mOhm series resistor of the kit's cap_cmim
* made a femtosecond node on the plates that stopped some transients with a too small timestep.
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
* Code 32 without the half unit, the mid code of the trim search.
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
op
let supply = v(avdd)
set supply_level = "$&supply"
let common_mode = v(source_p)
set common_mode = "$&common_mode"
set full_scale = 0.8
let first_fall = 0.5e-6
let start = first_fall + 0.5 / 600e3
let last_fall = first_fall + 1 / 600e3
set first_fall = "$&first_fall"
set start = "$&start"
set last_fall = "$&last_fall"
let preset_end = start - 1e-9
set preset_end = "$&preset_end"
let last_fall_end = last_fall + 5e-9
set last_fall_end = "$&last_fall_end"
let start_end = start + 5e-9
set start_end = "$&start_end"
let first_fall_end = first_fall + 5e-9
set first_fall_end = "$&first_fall_end"
let step_end = start + 2e-9
set step_end = "$&step_end"
destroy all
save latch_clk valid cmp xcomparator.outp xcomparator.outn

* THRESHOLD SEARCH
* Every trial follows a full-scale decision of the other sign, as the measured decisions do.
set low = -0.016
set high = 0.016
set step = 0
while $step lt 9
  let mid = ($low + $high) / 2
  set mid = "$&mid"
  let preset = $full_scale * (2 * (mid lt 0) - 1)
  let level_p = $common_mode + preset / 2
  let level_n = $common_mode - preset / 2
  let trial_p = $common_mode + mid / 2
  let trial_n = $common_mode - mid / 2
  set level_p = "$&level_p"
  set level_n = "$&level_n"
  set trial_p = "$&trial_p"
  set trial_n = "$&trial_n"
  alter vsource_p pwl = [ 0 $level_p $preset_end $level_p $step_end $trial_p ]
  alter vsource_n pwl = [ 0 $level_n $preset_end $level_n $step_end $trial_n ]
  tran 2n 2.3u
  meas tran trial_cmp find v(cmp) at=2.3u
  if trial_cmp gt $supply_level / 2
    set high = $mid
  else
    set low = $mid
  end
  destroy all
  let next = $step + 1
  set step = "$&next"
end
let threshold = ($low + $high) / 2
let threshold_mv = 1e3 * threshold
print threshold_mv

* DECISIONS
* The preamplifier's differential output is timed to the last crossing of 90% of the value it holds just
* before the latch fires, and the latch's own time from clock fall to valid is added.
let worst_shortest = 0
foreach sign 1 -1
  let overdrive = threshold + $sign * 1e-3
  let preset = -$sign * $full_scale
  let level_p = $common_mode + preset / 2
  let level_n = $common_mode - preset / 2
  let trial_p = $common_mode + overdrive / 2
  let trial_n = $common_mode - overdrive / 2
  set level_p = "$&level_p"
  set level_n = "$&level_n"
  set trial_p = "$&trial_p"
  set trial_n = "$&trial_n"
  alter vsource_p pwl = [ 0 $level_p $preset_end $level_p $step_end $trial_p ]
  alter vsource_n pwl = [ 0 $level_n $preset_end $level_n $step_end $trial_n ]
  tran 0.5n 2.4u
  let level = $supply_level / 2
  let difference = v(xcomparator.outp) - v(xcomparator.outn)
  meas tran comparison_start when v(latch_clk)=$&level rise=1
  meas tran clock_fall when v(latch_clk)=$&level fall=2
  let before_fall = clock_fall - 2e-9
  meas tran settled find difference at=$&before_fall
  let target = 0.9 * settled
  meas tran preamp_settle when difference=$&target cross=last from=$&comparison_start to=$&before_fall
  meas tran valid_rise when v(valid)=$&level rise=1 from=$&clock_fall
  meas tran cmp_end find v(cmp) at=2.4u
  meas tran preset_cmp find v(cmp) at=1.3u
  if $sign gt 0
    let expected = cmp_end gt level
  else
    let expected = cmp_end lt level
  end
  let fresh = (preset_cmp gt level) ne (cmp_end gt level)
  let settled_sign = (settled gt 0) eq ($sign gt 0)
  if expected and fresh and settled_sign
    let latch_ns = 1e9 * (valid_rise - clock_fall)
    let preamp_ns = 1e9 * (preamp_settle - comparison_start)
    let settled_mv = 1e3 * settled
    let decision_ns = preamp_ns + latch_ns
    print settled_mv preamp_ns latch_ns
    print decision_ns
  else
    * A decision that is wrong or stale, or a preamplifier that settles the wrong way, ends the run with an
    * error, so the row fails instead of counting one value fewer.
    echo "decision at $sign mV beyond the threshold: wrong or stale, or the preamplifier settled the wrong way"
    quit 1
  end
  destroy all

  * SHORTEST LATCH DELAY
  * The clock fall is moved after the rise until the decision goes wrong. Only the final cmp is read,
  * so these trials take the threshold trials' 2 ns step limit.
  set short_low = 1e-9
  set short_high = 833e-9
  set step = 0
  while $step lt 8
    let delay = ($short_low + $short_high) / 2
    let trial_fall = $start + delay
    set trial_fall = "$&trial_fall"
    let trial_fall_end = trial_fall + 5e-9
    set trial_fall_end = "$&trial_fall_end"
    alter vclock pwl = [ 0 $supply_level $first_fall $supply_level $first_fall_end 0 $start 0 $start_end $supply_level $trial_fall $supply_level $trial_fall_end 0 ]
    tran 2n 2.4u
    meas tran short_cmp find v(cmp) at=2.4u
    if (short_cmp gt $supply_level / 2) eq ($sign gt 0)
      set short_high = "$&delay"
    else
      set short_low = "$&delay"
    end
    destroy all
    let next = $step + 1
    set step = "$&next"
  end
  let shortest = $short_high
  if shortest gt worst_shortest
    let worst_shortest = shortest
  end
  alter vclock pwl = [ 0 $supply_level $first_fall $supply_level $first_fall_end 0 $start 0 $start_end $supply_level $last_fall $supply_level $last_fall_end 0 ]
end
let shortest_delay_ns = 1e9 * worst_shortest
print shortest_delay_ns
quit
.endc
.end
