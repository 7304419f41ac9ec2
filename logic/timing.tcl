read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(TIMING_SDC)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3

# worst slack over every path group
foreach {side name} {max setup min hold} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 1e6} {
    error "no constrained path for $name"
  }
  puts [format "figure %s_slack_ns = %.3f" $name $slack]
}

# standard cells without fill and taps
set count 0
set area 0
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} continue
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts "figure cells = $count"
puts [format "figure area_um2 = %.1f" $area]
