.subckt rotsar_bias ibias vbp en avdd avss

* ENABLE
Xen_p en_b en avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xen_n en_b en avss avss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* DIODE
* 200 nA in W/L = 3.3 sits in weak inversion, so vbp is about 0.3 V below avdd and the tail keeps its headroom.
* Fingers of 0.4 um, the width of a trim unit, so the mirror ratios hold at every corner.
Xdiode ibias vbp avdd avdd sg13_lv_pmos w=13.2u l=4u ng=33 as=2.04p ad=2.04p ps=23.8u pd=23.8u ; 33 units, 6 nA each
Xclose ibias en_b vbp avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; gate to drain while on
Xpullup vbp en avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; vbp to avdd when off, every mirror off
Xwire vbp avss cparasitic c=20f ; vbp route from this cell to the comparator
Xwire_pin ibias avss cparasitic c=20f ; pin route, without it one ff_hot sample stopped with a too small timestep at ibias

.ends rotsar_bias
