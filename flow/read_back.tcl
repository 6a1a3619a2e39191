# LIBERTY AND DESIGN
set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set results $::env(RESULTS_DIR)

define_corners slow fast typ
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib

read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# WORST SLACK
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
  set hold [sta::format_time [sta::worst_slack_scene $scene min] 4]
  puts "slack $corner setup $setup hold $hold"
}

# POWER
# Power is taken at the typical corner, which is loaded for this alone. cmp
# and valid carry a fresh decision every cycle (0.5 transitions per clock
# period) and rst_n is held. Register outputs take what OpenSTA propagates
# from there.
set_power_activity -input -activity 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0
report_power -scene typ -digits 6

# DERATE
# The longest path from a register at the slow corner is timed again with
# the derates removed. Both runs take the same path because the derate
# scales every delay on it alike.
set path_end [lindex [find_timing_paths -from [all_registers -clock_pins] -path_delay max \
  -scenes slow -sort_by_slack] 0]
set start [get_property $path_end startpoint]
set end [get_property $path_end endpoint]

proc path_delay {start end delay_type} {
  set path_end [lindex [find_timing_paths -from $start -to $end -path_delay $delay_type \
    -scenes slow] 0]
  set points [get_property $path_end points]
  set first [get_property [lindex $points 0] arrival]
  set last [get_property [lindex $points end] arrival]
  return [expr {$last - $first}]
}

set late [path_delay $start $end max]
set early [path_delay $start $end min]
unset_timing_derate
set late_plain [path_delay $start $end max]
set early_plain [path_delay $start $end min]

puts [format "derate late %.6f %.6f" $late $late_plain]
puts [format "derate early %.6f %.6f" $early $early_plain]
