rotsar idle power, whole converter in reset with the clock stopped
.include $ROOT/cells/rotsar_analog.spice
.include $ROOT/benches/rotsar_logic.inc

* SUPPLIES
* Supplies and bias ramp up from zero in 100 ns, so the run starts from a consistent power-up state.
Vavdd avdd 0 PWL(0 0 100n {vdd})
Vdvdd dvdd 0 PWL(0 0 100n {vdd})
Vvref vref 0 PWL(0 0 100n {vref})
Ibias ibias 0 PWL(0 0 100n 200n)

* CLOCK STOPPED, RESET EDGE
* d_cosim sets its inputs at time zero without an event, so a reset held low from the start would leave
* every engine output at the bridges' initial 0 V. rst_n is raised once and dropped, and the engine's
* asynchronous reset then sets its own levels.
Vclk clk 0 0
Vreset rst_n 0 PWL(0 0 0.3u 0 0.305u {vdd} 1u {vdd} 1.005u 0)
Rsource_p vip vcm_node 1k
Rsource_n vin vcm_node 1k
Vcm vcm_node 0 {vcm}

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
* With XSPICE devices ngspice cuts trtol to 1 for the whole circuit, and xtrtol=7 restores the default.
set xtrtol=7
* Idle current is taken from a transient that starts at power-up, since the held plates give an
* operating point no unique answer. The figure is printed only while sample and latch_clk sit at their
* reset levels (hold, latch in reset).
save avdd vref dvdd sample latch_clk vavdd#branch vvref#branch
tran 10n 20u uic
let p_analog = -(v(avdd)*i(vavdd) + v(vref)*i(vvref))
meas tran analog_power avg p_analog from=10u to=20u
meas tran supply_low min v(dvdd) from=10u to=20u
meas tran sample_high max v(sample) from=10u to=20u
meas tran latch_clk_low min v(latch_clk) from=10u to=20u
let sample_reset = sample_high lt 0.1 * supply_low
let latch_reset = latch_clk_low gt 0.9 * supply_low
if sample_reset and latch_reset
  let idle_power_uw = analog_power * 1e6
  print idle_power_uw
else
  echo "idle_power: sample or latch_clk is not at its reset level"
end
.endc
.end
