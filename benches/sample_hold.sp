* sample_hold: bootstrapped tracking and 16 us hold of both arrays through a conversion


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
* The bits of code 998, next to a +0.72 V conversion, switch p8 to p4, then n3 n2, then p1 p0 on the
* rising edges of cycles 2 to 10. Every bottom plate returns to vref at the rising edge of cycle 11, so by
* charge conservation the plates come back to their sampled levels less the droop.
.param period=1.6667u open=3.8333u back={open+10*period} decide={period/2+4n}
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

* COMPARATOR
* The preamplifier is enabled from each rising edge of cycles 1 to 10 until valid, a few ns after the
* latch fires on the falling edge, as in a conversion.
Vpre_en pre_en_in 0 pwl(0 0
+ {open} 0 {open+1n} {vdd} {open+decide} {vdd} {open+decide+1n} 0
+ {open+1*period} 0 {open+1*period+1n} {vdd} {open+1*period+decide} {vdd} {open+1*period+decide+1n} 0
+ {open+2*period} 0 {open+2*period+1n} {vdd} {open+2*period+decide} {vdd} {open+2*period+decide+1n} 0
+ {open+3*period} 0 {open+3*period+1n} {vdd} {open+3*period+decide} {vdd} {open+3*period+decide+1n} 0
+ {open+4*period} 0 {open+4*period+1n} {vdd} {open+4*period+decide} {vdd} {open+4*period+decide+1n} 0
+ {open+5*period} 0 {open+5*period+1n} {vdd} {open+5*period+decide} {vdd} {open+5*period+decide+1n} 0
+ {open+6*period} 0 {open+6*period+1n} {vdd} {open+6*period+decide} {vdd} {open+6*period+decide+1n} 0
+ {open+7*period} 0 {open+7*period+1n} {vdd} {open+7*period+decide} {vdd} {open+7*period+decide+1n} 0
+ {open+8*period} 0 {open+8*period+1n} {vdd} {open+8*period+decide} {vdd} {open+8*period+decide+1n} 0
+ {open+9*period} 0 {open+9*period+1n} {vdd} {open+9*period+decide} {vdd} {open+9*period+decide+1n} 0)
Vlatch_clk latch_clk_in 0 pwl(0 {vdd}
+ {open+period/2} {vdd} {open+period/2+1n} 0 {open+1*period} 0 {open+1*period+1n} {vdd}
+ {open+1*period+period/2} {vdd} {open+1*period+period/2+1n} 0 {open+2*period} 0 {open+2*period+1n} {vdd}
+ {open+2*period+period/2} {vdd} {open+2*period+period/2+1n} 0 {open+3*period} 0 {open+3*period+1n} {vdd}
+ {open+3*period+period/2} {vdd} {open+3*period+period/2+1n} 0 {open+4*period} 0 {open+4*period+1n} {vdd}
+ {open+4*period+period/2} {vdd} {open+4*period+period/2+1n} 0 {open+5*period} 0 {open+5*period+1n} {vdd}
+ {open+5*period+period/2} {vdd} {open+5*period+period/2+1n} 0 {open+6*period} 0 {open+6*period+1n} {vdd}
+ {open+6*period+period/2} {vdd} {open+6*period+period/2+1n} 0 {open+7*period} 0 {open+7*period+1n} {vdd}
+ {open+7*period+period/2} {vdd} {open+7*period+period/2+1n} 0 {open+8*period} 0 {open+8*period+1n} {vdd}
+ {open+8*period+period/2} {vdd} {open+8*period+period/2+1n} 0 {open+9*period} 0 {open+9*period+1n} {vdd}
+ {open+9*period+period/2} {vdd} {open+9*period+period/2+1n} 0 {open+10*period} 0 {open+10*period+1n} {vdd})
Xbpre_en pre_en pre_en_in dvdd 0 sg13g2_buf_1
Xblatch_clk latch_clk latch_clk_in dvdd 0 sg13g2_buf_1
Ibias ibias 0 PWL(0 0 100n 200n)
Xbias ibias vbp avdd avdd 0 rotsar_bias
Xcomparator topp topn low pre_en latch_clk high low low low low low low vbp cmp valid avdd 0 rotsar_comparator

* The 55 mOhm series resistor of each cap_cmim leaves a numerical drift near
* 10 uV/us on one plate, which hold_droop_mv includes.

.save v(topp) v(topn) v(sourcep) v(sourcen)
.tran 2n 21.5u uic

* TRACKING AND DROOP
* Held and returned levels are both read with the preamplifier off, late in a cycle. An enabled pair with
* 0.72 V across it pulls the differential plate voltage by about 1.5 mV and gives it back when it turns off.
.meas tran tracked find par('v(topp)-v(topn)') at=3.83u
.meas tran applied find par('v(sourcep)-v(sourcen)') at=3.83u
.meas tran held find par('v(topp)-v(topn)') at={open+0.9*period}
.meas tran returned find par('v(topp)-v(topn)') at={open+0.9*period+16u}
.meas tran common_low min par('(v(topp)+v(topn))/2') from={open+9*period} to={back}
.meas tran track_error_mv param='abs(tracked-applied)*1000'
.meas tran hold_droop_mv param='abs(returned-held)*1000'
.meas tran plate_common_mode_v param='common_low'

* PLATE STEPS
* p8 moves topp in cycle 2 and n3 moves topn in cycle 7, each read at the same point of the cycle before.
* The smaller of the two, over the step the bit would give with no top-plate parasitic, must stay above
* the 0.9 that keeps +-0.72 V inside full scale.
.meas tran before_p8 find v(topp) at={open+0.9*period}
.meas tran after_p8 find v(topp) at={open+1.9*period}
.meas tran before_n3 find v(topn) at={open+5.9*period}
.meas tran after_n3 find v(topn) at={open+6.9*period}
.meas tran gain_p8 param='(before_p8-after_p8)/(vref*256/512)'
.meas tran gain_n3 param='(before_n3-after_n3)/(vref*8/512)'
.meas tran array_gain param='min(gain_p8, gain_n3)'

.end
