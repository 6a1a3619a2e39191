.subckt rotsar_latch inp inn clk cmp valid avdd avss

* CLOCK BUFFER
* Sharp local edges keep the reset devices from fighting the tail while the clock falls. With the
* bench's 2 ns edge that overlap let the reset mismatch set the decision (about 12 mV of referred sigma at ff_hot).
Xclock_bp clock_b clk avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xclock_bn clock_b clk avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xclock_p clock clock_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xclock_n clock clock_b avss avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* STRONGARM
* Its outputs reset low, and the side on the lower input wins, so decide_p rises when inp is above inn.
Xtail top clock avdd avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; weak, so the pair integrates longer before the latch regenerates
Xin_p stack_n inp top avdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.5p ad=1.5p ps=11u pd=11u ; 4 um2 and high gm/Id for offset
Xin_n stack_p inn top avdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.5p ad=1.5p ps=11u pd=11u
Xcross_pp decide_p decide_n stack_p avdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 0.6 um2, its offset is only partly divided by the input pair
Xcross_pn decide_n decide_p stack_n avdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xcross_np decide_p decide_n avss avss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 1 um2 for the same reason
Xcross_nn decide_n decide_p avss avss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xreset_sp stack_p clock avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xreset_sn stack_n clock avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xreset_dp decide_p clock avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xreset_dn decide_n clock avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* The pair integrates onto the stack nodes for well under a nanosecond, so its noise is set by their
* capacitance. 20 fF each lengthens the window from 0.5 to 0.9 ns at ff_hot and lowers the latch's noise
* at the preamplifier input from 330 to 250 uV.
Xintegrate_p stack_p avss cap_cmim w=3.7u l=3.7u
Xintegrate_n stack_n avss cap_cmim w=3.7u l=3.7u

* LEVEL DETECTORS
* Both outputs rise together to about one NMOS threshold before they split. The high detectors
* (weak NMOS) switch near 0.75 avdd and the low detectors (weak PMOS) near 0.25 avdd, so a common rise reads as neither.
Xhigh_pp high_p_b decide_p avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xhigh_pn high_p_b decide_p avss avss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xhigh_np high_n_b decide_n avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xhigh_nn high_n_b decide_n avss avss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xlow_pp low_p_b decide_p avdd avdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xlow_pn low_p_b decide_p avss avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xlow_np low_n_b decide_n avdd avdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xlow_nn low_n_b decide_n avss avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* DETECTOR BUFFERS
Xset_p set high_p_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xset_n set high_p_b avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xclear_p clear high_n_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xclear_n clear high_n_b avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xrise_pp rise_p low_p_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xrise_pn rise_p low_p_b avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xrise_np rise_n low_n_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xrise_nn rise_n low_n_b avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* SR LATCH
* Two NOR gates, which hold cmp while both StrongARM outputs are low in reset.
Xhold_pa hold_mid clear avdd avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
Xhold_pb cmp cmp_b hold_mid avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
Xhold_na cmp clear avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xhold_nb cmp cmp_b avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xhold_b_pa hold_b_mid set avdd avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
Xhold_b_pb cmp_b cmp hold_b_mid avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
Xhold_b_na cmp_b set avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xhold_b_nb cmp_b cmp avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* VALID
* Asserted only with one output above its high level and the other below its low level.
Xwon_p_pa won_p_mid high_p_b avdd avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
Xwon_p_pb won_p rise_n won_p_mid avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
Xwon_p_na won_p high_p_b avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xwon_p_nb won_p rise_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xwon_n_pa won_n_mid high_n_b avdd avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
Xwon_n_pb won_n rise_p won_n_mid avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
Xwon_n_na won_n high_n_b avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xwon_n_nb won_n rise_p avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xeither_pa either_mid won_p avdd avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
Xeither_pb valid_b won_n either_mid avdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
Xeither_na valid_b won_p avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xeither_nb valid_b won_n avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xvalid_p valid valid_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
Xvalid_n valid valid_b avss avss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

.ends rotsar_latch
