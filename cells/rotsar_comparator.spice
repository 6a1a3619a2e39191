.subckt rotsar_comparator vip vin cal_short pre_en latch_clk trim5 trim4 trim3 trim2 trim1 trim0 half vbp
+ cmp valid avdd avss
Xpreamp vip vin outp outn pre_en cal_short vbp avdd avss rotsar_preamp
Xtrim trim5 trim4 trim3 trim2 trim1 trim0 half pre_en vbp outp outn avdd avss rotsar_trimdac
Xlatch outp outn latch_clk cmp valid avdd avss rotsar_latch
.ends rotsar_comparator
