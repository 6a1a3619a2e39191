.subckt rotsar_analog vip vin ibias sample cal_short dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 trim5 trim4 trim3 trim2 trim1 trim0 half latch_clk pre_en
+ cmp valid vref avdd avss

* SAMPLING SWITCHES
Xswitch_p vip top_p sample avdd avss rotsar_bootstrap
Xswitch_n vin top_n sample avdd avss rotsar_bootstrap

* ARRAYS
Xarray_p top_p dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 vref avss rotsar_cdac
Xarray_n top_n dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 vref avss rotsar_cdac

* COMPARATOR
Xcomparator top_p top_n cal_short pre_en latch_clk trim5 trim4 trim3 trim2 trim1 trim0 half vbp cmp valid avdd avss
+ rotsar_comparator

* BIAS
* The mirror stays on whenever avdd is up, so the first comparison after reset sees a settled tail.
Xbias ibias vbp avdd avdd avss rotsar_bias
.ends rotsar_analog
