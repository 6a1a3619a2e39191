* rotsar comparator holding cmp through every latch reset

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vavss avss 0 0
iref ibias avss 200n
Xbias ibias vbp dvdd avdd avss rotsar_bias

* INPUTS
* The input steps at each clock rise: +1 mV, -1 mV, +1 mV, -1 mV for the falls at 0.83, 2.5, 4.17 and 5.83 us.
vsource_p source_p avss pwl(0 {vcm+0.5m} 1.667u {vcm+0.5m} 1.669u {vcm-0.5m} 3.333u {vcm-0.5m} 3.335u {vcm+0.5m}
+ 5u {vcm+0.5m} 5.002u {vcm-0.5m})
vsource_n source_n avss pwl(0 {vcm-0.5m} 1.667u {vcm-0.5m} 1.669u {vcm+0.5m} 3.333u {vcm+0.5m} 3.335u {vcm-0.5m}
+ 5u {vcm-0.5m} 5.002u {vcm+0.5m})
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
* Code 31 with half puts 32 units on each side, so the nominal threshold is near zero.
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
