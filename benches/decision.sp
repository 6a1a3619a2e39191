* rotsar comparator decision time at 1 mV beyond its threshold
.include $ROOT/cells/rotsar_comparator.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
iref ibias avss 200n
Xbias ibias vbp dvdd avdd avss rotsar_bias

* INPUTS
* A preset decision at 200 ns, then the trial input from the clock rise at 300 ns, decided 833 ns later.
vsource_p source_p avss pwl(0 {vcm} 1u {vcm})
vsource_n source_n avss pwl(0 {vcm} 1u {vcm})
rsource_p source_p vip 1k
rsource_n source_n vin 1k
* Plain capacitors stand for the arrays, because the 55 mOhm series resistor of the kit's cap_cmim
* made a femtosecond node on the plates that stopped some transients with a too small timestep.
carray_p vip avss 3.2p
carray_n vin avss 3.2p

* CONTROLS
vclock latch_clk avss pwl(0 {vdd} 200n {vdd} 202n 0 300n 0 302n {vdd} 1135n {vdd} 1137n 0)
venable pre_en avss pwl(0 {vdd} 250n {vdd} 252n 0 300n 0 302n {vdd})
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
op
let supply = v(avdd)
set supply_level = "$&supply"
let common_mode = v(source_p)
set common_mode = "$&common_mode"
destroy all

* THRESHOLD SEARCH
set low = -0.016
set high = 0.016
set step = 0
while $step < 9
  let mid = ($low + $high) / 2
  set mid = "$&mid"
  let preset = 0.05 * (2 * (mid lt 0) - 1)
  let level_p = $common_mode + preset / 2
  let level_n = $common_mode - preset / 2
  let trial_p = $common_mode + mid / 2
  let trial_n = $common_mode - mid / 2
  set level_p = "$&level_p"
  set level_n = "$&level_n"
  set trial_p = "$&trial_p"
  set trial_n = "$&trial_n"
  alter vsource_p pwl = [ 0 $level_p 3e-7 $level_p 3.02e-7 $trial_p ]
  alter vsource_n pwl = [ 0 $level_n 3e-7 $level_n 3.02e-7 $trial_n ]
  tran 10n 1.4u
  meas tran trial_cmp find v(cmp) at=1.4u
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
* Each measured decision follows a 50 mV preset of the other sign, so the SR latch must change state.
foreach sign 1 -1
  let overdrive = threshold + $sign * 1e-3
  let preset = -$sign * 0.05
  let level_p = $common_mode + preset / 2
  let level_n = $common_mode - preset / 2
  let trial_p = $common_mode + overdrive / 2
  let trial_n = $common_mode - overdrive / 2
  set level_p = "$&level_p"
  set level_n = "$&level_n"
  set trial_p = "$&trial_p"
  set trial_n = "$&trial_n"
  alter vsource_p pwl = [ 0 $level_p 3e-7 $level_p 3.02e-7 $trial_p ]
  alter vsource_n pwl = [ 0 $level_n 3e-7 $level_n 3.02e-7 $trial_n ]
  tran 1n 1.6u
  let level = $supply_level / 2
  meas tran clock_fall when v(latch_clk)=level fall=2
  meas tran valid_rise when v(valid)=level rise=1 td=1.13u
  meas tran cmp_end find v(cmp) at=1.6u
  meas tran preset_cmp find v(cmp) at=290n
  if $sign > 0
    let expected = cmp_end gt level
    meas tran cmp_change when v(cmp)=level rise=last
  else
    let expected = cmp_end lt level
    meas tran cmp_change when v(cmp)=level fall=last
  end
  let fresh = (preset_cmp gt level) ne (cmp_end gt level)
  if expected and fresh
    let settled = valid_rise
    if cmp_change gt valid_rise
      let settled = cmp_change
    end
    let decision_ns = 1e9 * (settled - clock_fall)
    print decision_ns
  else
    echo "decision at $sign mV: cmp ended at the wrong level"
  end
  destroy all
end
quit
.endc
.end
