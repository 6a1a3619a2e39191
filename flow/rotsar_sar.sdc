current_design rotsar_sar

# CLOCK
set clk_period 1666.667
set half_period [expr {$clk_period / 2.0}]

create_clock -name clk -period $clk_period -waveform [list 0 $half_period] [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# LATCH CLOCK GATE
# Synthesis names the gate, so it is found from the port, past any buffers
# that the flow adds. Its clock input is the one that carries clk.
proc latch_clock_gate {port_name} {
  set pin [get_pins -of_objects [get_nets $port_name] -filter "direction == output"]
  while {1} {
    set cell [get_cells -of_objects $pin]
    set lib_cell [lindex [get_lib_cells */[get_property $cell ref_name]] 0]
    if {![get_property $lib_cell is_buffer]} {
      return $cell
    }
    set input [get_pins -of_objects $cell -filter "direction == input"]
    set pin [get_pins -of_objects [get_nets -of_objects $input] -filter "direction == output"]
  }
}

foreach pin [get_pins -of_objects [latch_clock_gate latch_clk]] {
  if {[get_property $pin direction] == "output"} {
    set gate_output $pin
  } elseif {[llength [get_property $pin clocks]]} {
    set gate_clock $pin
  } else {
    set gate_enable $pin
  }
}

# latch_clk follows clk while comparing is high and stays high otherwise.
create_generated_clock -name latch_clk -combinational -source [get_ports clk] $gate_output

# comparing changes just after a rising edge and must settle while clk is
# high, or latch_clk glitches. OpenSTA infers no clock-gating check on a gate
# whose clock reaches no register, and for this OR-type gate it would hold
# against the rising edge before the launch. The check is therefore a data
# check, setup to the falling edge of the same cycle and hold to the rising
# edge that launched comparing.
set_data_check -fall_from $gate_clock -to $gate_enable -setup 1.0
set_data_check -rise_from $gate_clock -to $gate_enable -hold 0.1
set_multicycle_path -setup 1 -through $gate_enable
set_multicycle_path -hold -1 -through $gate_enable

# INPUTS
# The latch evaluates on the falling edge of clk. cmp and valid settle within
# the decision time bar of 400 ns, change no sooner than 1 ns after the edge
# and hold the decision until the next falling edge.
set decision_time 400.0

set_input_delay -clock clk -clock_fall -max $decision_time [get_ports {cmp valid}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {cmp valid}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp valid}]

# rst_n is asynchronous to clk and released through the two-flop synchroniser,
# so it gets a plain bound and no hold check.
set_max_delay -ignore_clock_latency 100.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]

# OUTPUTS
# Outputs must settle within 100 ns of the rising edge. The arrays and the
# preamplifier then have the rest of the high phase before the latch
# evaluates. latch_clk is a clock and has no output delay.
set output_settle 100.0
set data_outputs [get_ports {sample cal_short dac_p[*] dac_n[*] trim[*] half pre_en code[*] done cal_done}]

set_output_delay -clock clk -clock_fall -max [expr {$half_period - $output_settle}] $data_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $data_outputs
set_load 0.01 [all_outputs]
