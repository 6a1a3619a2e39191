* rotsar comparator holding cmp through every latch reset

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
iref ibias avss 200n
Xbias ibias vbp dvdd avdd avss rotsar_bias

* INPUTS
* The input steps at each clock rise, 1 mV either side of the threshold: above, below, above, below for the
* falls at 0.83, 2.5, 4.17 and 5.83 us. The threshold comes from the search in the control section, which
* sets vshift_p and vshift_n; the layout puts it 0.4 to 1.1 mV from zero at code 31 with half (ss_cold to
* ff_hot), more than the 1 mV of the steps.
vcm cm avss {vcm}
vshift_p shifted_p cm 0
vshift_n shifted_n cm 0
vsource_p source_p shifted_p pwl(0 0.5m 1.667u 0.5m 1.669u -0.5m 3.333u -0.5m 3.335u 0.5m 5u 0.5m 5.002u -0.5m)
vsource_n source_n shifted_n pwl(0 -0.5m 1.667u -0.5m 1.669u 0.5m 3.333u 0.5m 3.335u -0.5m 5u -0.5m 5.002u 0.5m)
rsource_p source_p vip 1k
rsource_n source_n vin 1k
* Plain capacitors stand for the arrays, because the 55 mOhm series resistor of the kit's cap_cmim
* made a femtosecond node on the plates that stopped some transients with a too small timestep.
carray_p vip avss 3.2p
carray_n vin avss 3.2p

* CONTROLS
* 600 kHz latch clock. The preamplifier is switched off 100 ns after each fall, where valid would end the comparison.
vclock latch_clk avss pulse({vdd} 0 833n 2n 2n 831n 1.667u)
venable pre_en avss pulse({vdd} 0 933n 2n 2n 732n 1.667u)
vshort cal_short avss 0
* Code 31 with half puts 32 units on each side.
vtrim5 trim5 avss 0
vtrim4 trim4 avss {vdd}
vtrim3 trim3 avss {vdd}
vtrim2 trim2 avss {vdd}
vtrim1 trim1 avss {vdd}
vtrim0 trim0 avss {vdd}
vhalf half avss {vdd}

Xcomparator vip vin cal_short pre_en latch_clk trim5 trim4 trim3 trim2 trim1 trim0 half vbp
+ cmp valid avdd avss rotsar_comparator

.control
* THRESHOLD
* A binary search over +-8 mV in 8 trials of one decision each finds the threshold to 62.5 uV. Each trial
* reads cmp 800 ns after the first fall, as the hold checks do.
op
let level = v(avdd) / 2
set level = "$&level"
destroy all
alter vsource_p pwl = [ 0 0 1e-6 0 ]
alter vsource_n pwl = [ 0 0 1e-6 0 ]
set low = -0.008
set high = 0.008
set step = 0
while $step lt 8
  let mid = ($low + $high) / 2
  let half_p = mid / 2
  let half_n = 0 - mid / 2
  set mid = "$&mid"
  set half_p = "$&half_p"
  set half_n = "$&half_n"
  alter vshift_p dc = $half_p
  alter vshift_n dc = $half_n
  tran 40n 1.7u
  meas tran trial_cmp find v(cmp) at=1.633e-06
  if trial_cmp gt $level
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
let half_p = threshold / 2
let half_n = 0 - threshold / 2
set half_p = "$&half_p"
set half_n = "$&half_n"
alter vshift_p dc = $half_p
alter vshift_n dc = $half_n
alter vsource_p pwl = [ 0 0.5e-3 1.667e-6 0.5e-3 1.669e-6 -0.5e-3 3.333e-6 -0.5e-3 3.335e-6 0.5e-3 5e-6 0.5e-3 5.002e-6 -0.5e-3 ]
alter vsource_n pwl = [ 0 -0.5e-3 1.667e-6 -0.5e-3 1.669e-6 0.5e-3 3.333e-6 0.5e-3 3.335e-6 -0.5e-3 5e-6 -0.5e-3 5.002e-6 0.5e-3 ]

* HOLD RUN
tran 1n 7.5u
let level = v(avdd)[0] / 2
let hold_errors = 0
let decisions = 0

* HOLD CHECKS
* Decision k is read 800 ns after its fall, then cmp must stay on the same side through the following reset.
foreach k 0 1 2 3
  let fall = 833e-9 + $k * 1.6667e-6
  let read_time = fall + 800e-9
  let reset_start = fall + 850e-9
  let reset_end = fall + 1.6617e-6
  set read_time = "$&read_time"
  set reset_start = "$&reset_start"
  set reset_end = "$&reset_end"
  let expected = 1 - 2 * ($k - 2 * floor($k / 2))
  meas tran decided find v(cmp) at=$read_time
  meas tran lowest min v(cmp) from=$reset_start to=$reset_end
  meas tran highest max v(cmp) from=$reset_start to=$reset_end
  if expected gt 0
    let wrong = (decided lt level) or (lowest lt level)
  else
    let wrong = (decided gt level) or (highest gt level)
  end
  let hold_errors = hold_errors + wrong
  let decisions = decisions + 1
end
print hold_errors decisions
quit
.endc
.end
