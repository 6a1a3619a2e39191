.subckt rotsar_logic clk rst_n cmp valid sample cal_short dac_p8_a dac_p7_a dac_p6_a dac_p5_a dac_p4_a dac_p3_a
+ dac_p2_a dac_p1_a dac_p0_a dac_n8_a dac_n7_a dac_n6_a dac_n5_a dac_n4_a dac_n3_a dac_n2_a dac_n1_a dac_n0_a trim5 trim4
+ trim3 trim2 trim1 trim0 half latch_clk pre_en code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 done cal_done dvdd dvss

* INPUT BRIDGES
* The clock bridge has a single threshold. Between in_low and in_high a bridge reports X, and
* Icarus takes 0 to X and X to 1 as two rising edges, so the engine would step twice.
abridge_clock [%vd(clk dvss)] [clk_d] clock_in
.model clock_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
abridge_in [%vd(rst_n dvss) %vd(cmp dvss) %vd(valid dvss)] [rst_n_d cmp_d valid_d] logic_in
.model logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p

* ENGINE
aengine [clk_d rst_n_d cmp_d valid_d] [sample_d cal_short_d dac_p8_d dac_p7_d dac_p6_d dac_p5_d
+ dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d
+ dac_n2_d dac_n1_d dac_n0_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_d latch_clk_d
+ pre_en_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d
+ cal_done_d] engine
.model engine d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rotsar_sar.vvp"]

* OUTPUT BRIDGES
* Unknown engine outputs come out at half supply, so a post script can tell them from either level.
abridge_drive [sample_d cal_short_d dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d dac_p2_d
+ dac_p1_d dac_p0_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_d latch_clk_d pre_en_d] [sample_a
+ cal_short_a dac_p8_a dac_p7_a dac_p6_a dac_p5_a dac_p4_a dac_p3_a dac_p2_a dac_p1_a dac_p0_a
+ dac_n8_a dac_n7_a dac_n6_a dac_n5_a dac_n4_a dac_n3_a dac_n2_a dac_n1_a dac_n0_a trim5_a trim4_a
+ trim3_a trim2_a trim1_a trim0_a half_a latch_clk_a pre_en_a] logic_out
abridge_flags [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ done_d cal_done_d] [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cal_done]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n

* INTERFACE BUFFERS
* The DAC lines' buffers are in rotsar_dac_buffers, which only a bench with the arrays holds.
xbuffer_sample sample sample_a dvdd dvss sg13g2_buf_1
xbuffer_cal_short cal_short cal_short_a dvdd dvss sg13g2_buf_1
xbuffer_trim5 trim5 trim5_a dvdd dvss sg13g2_buf_1
xbuffer_trim4 trim4 trim4_a dvdd dvss sg13g2_buf_1
xbuffer_trim3 trim3 trim3_a dvdd dvss sg13g2_buf_1
xbuffer_trim2 trim2 trim2_a dvdd dvss sg13g2_buf_1
xbuffer_trim1 trim1 trim1_a dvdd dvss sg13g2_buf_1
xbuffer_trim0 trim0 trim0_a dvdd dvss sg13g2_buf_1
xbuffer_half half half_a dvdd dvss sg13g2_buf_1
xbuffer_latch_clk latch_clk latch_clk_a dvdd dvss sg13g2_buf_1
xbuffer_pre_en pre_en pre_en_a dvdd dvss sg13g2_buf_1
.ends rotsar_logic

* DAC LINE BUFFERS
* The engine drives every array line through an sg13g2_buf_1 on dvdd. A bench without the arrays leaves
* them out, since nothing there loads the lines.
.subckt rotsar_dac_buffers dac_p8_a dac_p7_a dac_p6_a dac_p5_a dac_p4_a dac_p3_a dac_p2_a dac_p1_a dac_p0_a dac_n8_a dac_n7_a dac_n6_a dac_n5_a dac_n4_a dac_n3_a dac_n2_a dac_n1_a dac_n0_a
+ dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dvdd dvss
xbuffer_dac_p8 dac_p8 dac_p8_a dvdd dvss sg13g2_buf_1
xbuffer_dac_p7 dac_p7 dac_p7_a dvdd dvss sg13g2_buf_1
xbuffer_dac_p6 dac_p6 dac_p6_a dvdd dvss sg13g2_buf_1
xbuffer_dac_p5 dac_p5 dac_p5_a dvdd dvss sg13g2_buf_1
xbuffer_dac_p4 dac_p4 dac_p4_a dvdd dvss sg13g2_buf_1
xbuffer_dac_p3 dac_p3 dac_p3_a dvdd dvss sg13g2_buf_1
xbuffer_dac_p2 dac_p2 dac_p2_a dvdd dvss sg13g2_buf_1
xbuffer_dac_p1 dac_p1 dac_p1_a dvdd dvss sg13g2_buf_1
xbuffer_dac_p0 dac_p0 dac_p0_a dvdd dvss sg13g2_buf_1
xbuffer_dac_n8 dac_n8 dac_n8_a dvdd dvss sg13g2_buf_1
xbuffer_dac_n7 dac_n7 dac_n7_a dvdd dvss sg13g2_buf_1
xbuffer_dac_n6 dac_n6 dac_n6_a dvdd dvss sg13g2_buf_1
xbuffer_dac_n5 dac_n5 dac_n5_a dvdd dvss sg13g2_buf_1
xbuffer_dac_n4 dac_n4 dac_n4_a dvdd dvss sg13g2_buf_1
xbuffer_dac_n3 dac_n3 dac_n3_a dvdd dvss sg13g2_buf_1
xbuffer_dac_n2 dac_n2 dac_n2_a dvdd dvss sg13g2_buf_1
xbuffer_dac_n1 dac_n1 dac_n1_a dvdd dvss sg13g2_buf_1
xbuffer_dac_n0 dac_n0 dac_n0_a dvdd dvss sg13g2_buf_1
.ends rotsar_dac_buffers
