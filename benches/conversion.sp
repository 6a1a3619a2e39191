rotsar conversion, whole converter with the SAR engine from reset through calibration and eight DC levels
.include $ROOT/cells/rotsar_analog.spice
.include $ROOT/benches/rotsar_logic.inc

.param period={1/600k}

* SUPPLIES
* Supplies, reference and bias ramp up from zero in 1 us, as at power-up.
Vavdd avdd 0 PWL(0 0 1u {vdd})
Vdvdd dvdd 0 PWL(0 0 1u {vdd})
Vvref vref 0 PWL(0 0 1u {vref})
Ibias ibias 0 PWL(0 0 1u 200n)

* CLOCK AND RESET
* The first clock edge comes half a period after power-up. Reset falls before it, so the engine's
* outputs hold their reset levels from the start, as a power-on reset holds them on a chip. Reset is
* released between edges.
Vclk clk 0 PULSE(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
Vreset rst_n 0 PWL(0 {vdd} 3n {vdd} 8n 0 {2.75*period} 0 {2.75*period+5n} {vdd})

* INPUT LEVELS
* Each level changes in the middle of a conversion, well away from the sampling edge. The end levels lie
* within 90% of full scale. The pairs sit half an LSB either side of the 255/256, 511/512 and 767/768
* transitions of a converter with a full scale of +-0.7640 V and its 511/512 transition at zero, so a
* perfect converter reads 0 there. That full scale comes from a run of this deck at tt on 2026-12-25 with
* the quarter-scale pairs replaced by 0.37 mV steps. It found the 255/256 and 767/768 transitions at
* -0.3824 and +0.3817 V and the end codes 29 and 994, so each quarter-scale pair straddles its transition
* with at least 0.2 LSB to spare.
Vlevel level 0 PWL(0 -0.72 45.0000u -0.72 45.0100u -0.382746 65.0000u -0.382746 65.0100u -0.381254
+ 85.0000u -0.381254 85.0100u -0.000746 105.0000u -0.000746 105.0100u 0.000746 125.0000u 0.000746 125.0100u 0.381254
+ 145.0000u 0.381254 145.0100u 0.382746 165.0000u 0.382746 165.0100u 0.72)
Bsource_p source_p 0 V={vcm}+v(level)/2
Bsource_n source_n 0 V={vcm}-v(level)/2
Rsource_p source_p vip 1k
Rsource_n source_n vin 1k

* CONVERTER
Xanalog vip vin ibias sample cal_short dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 trim5 trim4 trim3 trim2 trim1 trim0 half latch_clk pre_en
+ cmp valid vref avdd 0 rotsar_analog
Xlogic clk rst_n cmp valid sample cal_short dac_p8_a dac_p7_a dac_p6_a dac_p5_a dac_p4_a dac_p3_a dac_p2_a dac_p1_a dac_p0_a
+ dac_n8_a dac_n7_a dac_n6_a dac_n5_a dac_n4_a dac_n3_a dac_n2_a dac_n1_a dac_n0_a trim5 trim4 trim3 trim2 trim1 trim0 half latch_clk pre_en
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cal_done dvdd 0 rotsar_logic
Xdac_buffers dac_p8_a dac_p7_a dac_p6_a dac_p5_a dac_p4_a dac_p3_a dac_p2_a dac_p1_a dac_p0_a
+ dac_n8_a dac_n7_a dac_n6_a dac_n5_a dac_n4_a dac_n3_a dac_n2_a dac_n1_a dac_n0_a
+ dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dvdd 0 rotsar_dac_buffers

.control
* The run starts from zero node voltages, as at power-up. The plates float in hold, so an operating
* point has no unique answer before the engine has driven sample once.
save sample rst_n done cal_done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0 level dvdd avdd vref vavdd#branch vvref#branch
tran 10n 202u uic
let p_analog = -(v(avdd)*i(vavdd) + v(vref)*i(vvref))
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(sample) v(rst_n) v(done) v(cal_done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(level) v(dvdd) p_analog
.endc
