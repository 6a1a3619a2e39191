.subckt rotsar_trimdac trim5 trim4 trim3 trim2 trim1 trim0 half en vbp outp outn avdd avss

* ENABLE
* Series NMOS switches at the outputs, so the unit gates and sources never move when the preamplifier
* starts, as for the tail. The switches pass the outputs' 0.3 to 0.4 V with 0.3 V or more of overdrive.
* PMOS switches here sat near their threshold at that level, so the group nodes, charged to avdd while the
* preamplifier was off, took microseconds to come down, and unequal wiring on the groups drove the
* outputs 4 mV apart for 300 ns after the equaliser let go.
Xswitch_p outp en steer_p avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 2 kOhm
Xswitch_n outn en steer_n avss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* BIT INVERTERS
Xtrim5_p trim5_b trim5 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xtrim5_n trim5_b trim5 avss avss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xtrim4_p trim4_b trim4 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xtrim4_n trim4_b trim4 avss avss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xtrim3_p trim3_b trim3 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xtrim3_n trim3_b trim3 avss avss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xtrim2_p trim2_b trim2 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xtrim2_n trim2_b trim2 avss avss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xtrim1_p trim1_b trim1 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xtrim1_n trim1_b trim1 avss avss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
Xtrim0_p trim0_b trim0 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xtrim0_n trim0_b trim0 avss avss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* UNIT SOURCES
* One finger of 0.4/4 um is one unit, a 33rd of the bias diode, 1.6 um2 for matching.
* Each group is one device with a finger per unit, so its mismatch is that of the group's whole area.
Xunit5 group5 vbp avdd avdd sg13_lv_pmos w=12.8u l=4u ng=32 as=1.98p ad=1.98p ps=23.1u pd=23.1u
Xunit4 group4 vbp avdd avdd sg13_lv_pmos w=6.4u l=4u ng=16 as=1.02p ad=1.02p ps=11.9u pd=11.9u
Xunit3 group3 vbp avdd avdd sg13_lv_pmos w=3.2u l=4u ng=8 as=0.54p ad=0.54p ps=6.3u pd=6.3u
Xunit2 group2 vbp avdd avdd sg13_lv_pmos w=1.6u l=4u ng=4 as=0.3p ad=0.3p ps=3.5u pd=3.5u
Xunit1 group1 vbp avdd avdd sg13_lv_pmos w=0.8u l=4u ng=2 as=0.18p ad=0.18p ps=2.1u pd=2.1u
Xunit0 group0 vbp avdd avdd sg13_lv_pmos w=0.4u l=4u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xunit_half group_half vbp avdd avdd sg13_lv_pmos w=0.4u l=4u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* STEERING
* NMOS, for the same reason as the enable switches; each 0.5 um switch carries at most 32 units.
* A HIGH bit sends its group into the outp load, which raises outp and pushes cmp towards 1,
* so the threshold moves negative as the code rises (code 63 lowest, code 0 highest).
Xsteer5_p steer_p trim5 group5 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsteer5_n steer_n trim5_b group5 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsteer4_p steer_p trim4 group4 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsteer4_n steer_n trim4_b group4 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsteer3_p steer_p trim3 group3 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsteer3_n steer_n trim3_b group3 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsteer2_p steer_p trim2 group2 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsteer2_n steer_n trim2_b group2 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsteer1_p steer_p trim1 group1 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsteer1_n steer_n trim1_b group1 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsteer0_p steer_p trim0 group0 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xsteer0_n steer_n trim0_b group0 avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* The half unit has no outn path and simply stops when half is LOW.
Xsteer_half steer_p half group_half avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

.ends rotsar_trimdac
