.subckt rotsar_bootstrap vin vout sample avdd avss

* SAMPLE INVERSE
Xinvp hold sample avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u   ; drives two small gates
Xinvn hold sample avss avss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* BOOST CAPACITOR
* The top plate (plus) sits on the boosted node, so the larger bottom-plate
* parasitic loads low and the gate swing loses less.
Xboost top bottom cap_cmim w=11.5u l=11.5u                                  ; 200 fF keeps Vgs near avdd against 40 fF of switch gate and wiring
Xwtop top avss cparasitic c=5f                                              ; top-plate wiring
Xwbottom bottom avss cparasitic c=12f                                       ; bottom plate to substrate and wiring

* PRECHARGE IN HOLD
Xcharge top gate avdd top sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; well on top so it stays off once top rises above avdd
Xground bottom hold avss avss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xgateoff gate hold avss avss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; twice xconnect, so it wins while pass is still low

* BOOST IN TRACK
Xconnect gate pass top top sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; lifts 30 fF of switch gate within a few ns
Xpassoff pass gate top top sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; weaker than xpasson at the start of track
Xpasson pass sample bottom avss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xfollow vin gate bottom avss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; puts the capacitor bottom on vin

* SWITCH
Xswitch vout gate vin avss sg13_hv_nmos w=10u l=0.45u ng=1 as=3p ad=3p ps=20.6u pd=20.6u   ; 7 kOhm at ss_cold and vin 0.85 V, 3 pA off at ff_hot

.ends rotsar_bootstrap
