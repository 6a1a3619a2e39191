rotsar idle power, whole converter with the clock stopped and reset held
.include $ROOT/cells/rotsar_comparator.spice
.include $ROOT/cells/rotsar_analog.spice
.include $ROOT/benches/rotsar_logic.inc

* SUPPLIES
* Supplies and bias ramp up from zero in 100 ns, so the run starts from a consistent power-up state.
Vavdd avdd 0 PWL(0 0 100n {vdd})
Vdvdd dvdd 0 PWL(0 0 100n {vdd})
Vvref vref 0 PWL(0 0 100n {vref})
Ibias ibias 0 PWL(0 0 100n 200n)

* CLOCK STOPPED, RESET HELD
Vclk clk 0 0
Vreset rst_n 0 0
Rsource_p vip vcm_node 1k
Rsource_n vin vcm_node 1k
Vcm vcm_node 0 {vcm}

* CONVERTER
Xanalog vip vin ibias sample cal_short dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 trim5 trim4 trim3 trim2 trim1 trim0 half latch_clk pre_en
+ cmp valid vref avdd 0 rotsar_analog
Xlogic clk rst_n cmp valid sample cal_short dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 trim5 trim4 trim3 trim2 trim1 trim0 half latch_clk pre_en
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cal_done dvdd 0 rotsar_logic

* Idle current is taken from a transient that starts at power-up, since the held plates give an
* operating point no unique answer.
.tran 10n 20u uic
.meas tran avdd_current avg i(vavdd) from=10u to=20u
.meas tran vref_current avg i(vvref) from=10u to=20u
.meas tran idle_power_uw param='-(avdd_current*vdd + vref_current*vref)*1e6'
.end
