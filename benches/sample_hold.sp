* sample_hold: bootstrapped tracking and 16 us hold of both arrays through a conversion

.include $ROOT/cells/rotsar_comparator.spice

* SUPPLIES
* Supplies and bias ramp up from zero in 100 ns. The held plates give an operating point no unique
* answer, so the run starts at power-up instead.
Vavdd avdd 0 PWL(0 0 100n {vdd})
Vdvdd dvdd 0 PWL(0 0 100n {vdd})
Vref vref 0 PWL(0 0 100n {vref})

* INPUT THROUGH 1 KOHM
Vinp sourcep 0 {vcm+0.36}
Vinn sourcen 0 {vcm-0.36}
Rinp sourcep vip 1k
Rinn sourcen vin 1k

* SAMPLE
* Hold for 0.5 us to precharge the boost capacitors, track for two clock
* periods, then open at 3.833 us.
Vsample sample_in 0 pwl(0 0 0.5u 0 0.502u {vdd} 3.8333u {vdd} 3.8353u 0)
Xsample sample sample_in dvdd 0 sg13g2_buf_1

* BIT DRIVE OF A +0.72 V CONVERSION
* The bits of code 998, next to a +0.72 V conversion, switch p8 to p4, then n3 n2,
* then p1 p0 on the rising edges of cycles 2 to 10. Every
* bottom plate returns to vref at 19.833 us, so by charge conservation the plates
* come back to their sampled levels less the droop.
.param period=1.6667u open=3.8333u back=19.8333u
Vp8 p8_in 0 pwl(0 0 {open+1*period} 0 {open+1*period+1n} {vdd} {back} {vdd} {back+1n} 0)
Vp7 p7_in 0 pwl(0 0 {open+2*period} 0 {open+2*period+1n} {vdd} {back} {vdd} {back+1n} 0)
Vp6 p6_in 0 pwl(0 0 {open+3*period} 0 {open+3*period+1n} {vdd} {back} {vdd} {back+1n} 0)
Vp5 p5_in 0 pwl(0 0 {open+4*period} 0 {open+4*period+1n} {vdd} {back} {vdd} {back+1n} 0)
Vp4 p4_in 0 pwl(0 0 {open+5*period} 0 {open+5*period+1n} {vdd} {back} {vdd} {back+1n} 0)
Vn3 n3_in 0 pwl(0 0 {open+6*period} 0 {open+6*period+1n} {vdd} {back} {vdd} {back+1n} 0)
Vn2 n2_in 0 pwl(0 0 {open+7*period} 0 {open+7*period+1n} {vdd} {back} {vdd} {back+1n} 0)
Vp1 p1_in 0 pwl(0 0 {open+8*period} 0 {open+8*period+1n} {vdd} {back} {vdd} {back+1n} 0)
Vp0 p0_in 0 pwl(0 0 {open+9*period} 0 {open+9*period+1n} {vdd} {back} {vdd} {back+1n} 0)
Xbp8 p8 p8_in dvdd 0 sg13g2_buf_1
Xbp7 p7 p7_in dvdd 0 sg13g2_buf_1
Xbp6 p6 p6_in dvdd 0 sg13g2_buf_1
Xbp5 p5 p5_in dvdd 0 sg13g2_buf_1
Xbp4 p4 p4_in dvdd 0 sg13g2_buf_1
Xbn3 n3 n3_in dvdd 0 sg13g2_buf_1
Xbn2 n2 n2_in dvdd 0 sg13g2_buf_1
Xbp1 p1 p1_in dvdd 0 sg13g2_buf_1
Xbp0 p0 p0_in dvdd 0 sg13g2_buf_1
Xblow low 0 dvdd 0 sg13g2_buf_1
Xbhigh high dvdd dvdd 0 sg13g2_buf_1

* SWITCHES AND ARRAYS
Xswitchp vip topp sample avdd 0 rotsar_bootstrap
Xswitchn vin topn sample avdd 0 rotsar_bootstrap
Xarrayp topp p8 p7 p6 p5 p4 low low p1 p0 vref 0 rotsar_cdac
Xarrayn topn low low low low low n3 n2 low low vref 0 rotsar_cdac

* COMPARATOR, IDLE
* Its input pair and open short load the plates as between decisions, with the
* preamplifier off and the latch in reset.
Ibias ibias 0 PWL(0 0 100n 200n)
Xbias ibias vbp avdd avdd 0 rotsar_bias
Xcomparator topp topn low low high high low low low low low low vbp cmp valid avdd 0 rotsar_comparator

* The 55 mOhm series resistor of each cap_cmim leaves a numerical drift near
* 10 uV/us on one plate, which hold_droop_mv includes.

.save v(topp) v(topn) v(sourcep) v(sourcen)
.tran 2n 20.1u uic

.meas tran tracked find par('v(topp)-v(topn)') at=3.83u
.meas tran applied find par('v(sourcep)-v(sourcen)') at=3.83u
.meas tran held find par('v(topp)-v(topn)') at=4.0333u
.meas tran returned find par('v(topp)-v(topn)') at=20.0333u
.meas tran common_low min par('(v(topp)+v(topn))/2') from=18.9u to=19.8u
.meas tran track_error_mv param='abs(tracked-applied)*1000'
.meas tran hold_droop_mv param='abs(returned-held)*1000'
.meas tran plate_common_mode_v param='common_low'

.end
