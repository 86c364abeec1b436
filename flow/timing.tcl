set ::clock_tree_built 1
read_db $::env(ODB_FILE)
read_liberty $::env(LIB_FILE)
read_spef $::env(SPEF_FILE)
read_sdc $::env(SDC_FILE)
# the SDC's set_load is only timed right once the SPEF is read again
read_spef $::env(SPEF_FILE)

# clock edge to port, worst over the rising and the falling launch
proc launch_delay {ports} {
  set clock [get_clocks clk]
  set fall_time [expr {[get_property $clock period] / 2.0}]
  set worst ""
  foreach {from edge_time} [list -rise_from 0.0 -fall_from $fall_time] {
    set paths [find_timing_paths $from $clock -to $ports -path_delay max \
      -group_path_count 1000 -endpoint_path_count 1]
    foreach path $paths {
      set arrival [get_property [lindex [get_property $path points] end] arrival]
      set delay [expr {$arrival - $edge_time}]
      if {$worst eq "" || $delay > $worst} {
        set worst $delay
      }
    }
  }
  if {$worst eq ""} {
    error "no timed path reaches $ports"
  }
  return $worst
}

# arrival of one edge of a port, launched by the rising clock edge
proc edge_arrival {port edge path_delay} {
  set paths [find_timing_paths -rise_from [get_clocks clk] $edge [get_ports $port] -path_delay $path_delay \
    -group_path_count 1 -endpoint_path_count 1]
  if {[llength $paths] == 0} {
    error "no timed path reaches $port $edge"
  }
  return [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
}

# Precharge must be off before a searchline rises, and the macro's own margin for that
# assumes the pins switch together, so the skew at the pins is printed.
set precharge_off [expr {max([edge_arrival pch_pre_b -rise_to max], [edge_arrival pch_main -fall_to max])}]
set searchline_on [expr {min([edge_arrival sl_en_pre -rise_to min], [edge_arrival sl_en_main -rise_to min])}]
puts [format "precharge_skew_ns = %.4f" [expr {$precharge_off - $searchline_on}]]

# worst setup slack of the match capture
set match_paths [find_timing_paths -through [get_ports {match[*]}] -path_delay max -group_path_count 1]
if {[llength $match_paths] == 0} {
  error "no timed path from match"
}
puts [format "match_slack_ns = %.4f" [get_property [lindex $match_paths 0] slack]]

set macro_outputs [get_ports {wl_in[*] we wd1[*] wd0[*] key[*] sl_en_pre sl_en_main pch_pre_b pch_main lp}]
puts [format "clock_period_ns = %.4f" [get_property [get_clocks clk] period]]
puts [format "launch_delay_ns = %.4f" [launch_delay [get_ports {sl_en_pre sl_en_main}]]]
puts [format "macro_launch_max_ns = %.4f" [launch_delay $macro_outputs]]
puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]

# cells without the fill and taps
set count 0
set area 0.0
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} continue
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "cell_count = $count"
puts [format "cell_area_um2 = %.1f" $area]

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $::env(REPORT_FILE)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 >> $::env(REPORT_FILE)
report_checks -path_delay max -through [get_ports {match[*]}] -format full_clock_expanded -digits 3 >> $::env(REPORT_FILE)
