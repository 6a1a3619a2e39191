.subckt rotsar_preamp vip vin outp outn en cal_short vbp avdd avss

* ENABLE
Xen_p en_b en avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xen_n en_b en avss avss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
* The switch sits at the tail's drain, so the tail's gate and source never move and vbp is not kicked
* when the preamplifier starts. A source switch lifted vbp by 25 mV and halved the tail current for the
* first 200 ns at ss_cold.
Xswitch tail en_b tail_drain avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.9u pd=6.9u ; a few mV at 1 uA

* TAIL
* 54 fingers of 0.4/1 um, 1 uA. The fingers keep the diode's 0.4 um width, since width moves the current per
* square by 25 to 45% from tt to ff, and take a shorter length, which gives 0.77 of the diode's current
* per square at tt and 0.75 to 0.81 from ss 0 C to ff 70 C. Five diodes' worth of 0.4/4 um fingers, 165,
* made the extracted comparator slow to simulate, and the tail needs no matching.
Xtail tail_drain vbp avdd avdd sg13_lv_pmos w=21.6u l=1u ng=54 as=4.224p ad=4.224p ps=21.92u pd=21.92u

* INPUT PAIR
* The n-well is on avdd, so the body effect raises Vsg and keeps the pair saturated at 0.05 V common mode.
* L from the Pelgrom sum against the 8 um load, W/L = 8 for gm/Id near 27.
Xin_p outn vip tail avdd sg13_lv_pmos w=16u l=2u ng=8 as=2.7p ad=2.7p ps=20.7u pd=20.7u
Xin_n outp vin tail avdd sg13_lv_pmos w=16u l=2u ng=8 as=2.7p ad=2.7p ps=20.7u pd=20.7u

* LOADS
* W/L = 1/4 holds gm/Id of the load near half that of the pair (gain about 1.45) and the outputs near 0.32 V.
Xload_p outp outp avss avss sg13_lv_nmos w=2u l=8u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xload_n outn outn avss avss sg13_lv_nmos w=2u l=8u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 135 fF each. With the outputs' own wiring, about 75 fF to the supplies and 38 fF between them (drawn),
* they set the noise bandwidth: at 96 fF the comparator's noise estimate read 315 uV at ff_hot against
* the 310 uV that the model's 59 dB needs.
Xcap_p outp avss cap_cmim w=9.5u l=9.5u
Xcap_n outn avss cap_cmim w=9.5u l=9.5u

* EQUALISER
* The outputs are shorted while the preamplifier is off and for 22 to 44 ns after it starts (ff_hot to
* ss_cold, extracted), so each comparison starts from zero and the plates settle after the array switches.
* Released with the enable, the 0.8 V step of a full-scale plate swing drove the outputs 40 mV the wrong way
* at ss_cold.
* Released after 12 ns at tt, a plate still 20 mV from its level drove them 11 mV the wrong way, while the
* loads were still starting and the gain was high, and the output took 130 ns to come back.
Xequal outp equalise outn avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xlate_p en_late en_b avdd avdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; weak, slow rise
Xlate_n en_late en_b avss avss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; fast fall, shorts at once
Xlate_c en_late avss cap_cmim w=7u l=7u ; 73 fF: released once the plates are within about 1 mV
Xequal_p equalise en_late avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xequal_n equalise en_late avss avss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* INPUT SHORT
* A PMOS whose gate sits at avdd in a conversion is held off by 0.5 V or more of negative Vsg, so only
* its junctions leak (about 16 pA at ff_hot). A thin-oxide NMOS leaked 0.3 to 0.6 nA there at any length.
Xshort_bp short_b cal_short avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xshort_bn short_b cal_short avss avss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xshort vip short_b vin avdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u ; 180 kOhm at 0.45 V and ss_cold

.ends rotsar_preamp
