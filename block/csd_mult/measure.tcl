# ----------------------------------------------------------------------------
# measure.tcl: cell count, cell area and critical path of a routed block
# ----------------------------------------------------------------------------

set results $::env(MEASURE_RESULTS)

foreach lib $::env(MEASURE_LIBS) {
  read_liberty $lib
}
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

# ---- cells -------------------------------------------------------------------

# spares, taps, fill and other physical-only cells are counted apart
set logic_count 0
set logic_area  0.0
set spare_count 0
set other_count 0
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [string match spare_* [$inst getName]] } {
    incr spare_count
  } elseif { [$master getType] eq "CORE" } {
    incr logic_count
    set logic_area [expr {$logic_area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
  } else {
    incr other_count
  }
}

# ---- timing ------------------------------------------------------------------

set ends [find_timing_paths -path_delay max -group_path_count 1 -sort_by_slack]
if { [llength $ends] != 1 } {
  error "expected one worst path, found [llength $ends]"
}
set worst [lindex $ends 0]

puts "MEASURE logic_cells [format %d $logic_count]"
puts "MEASURE logic_area_um2 [format %.2f $logic_area]"
puts "MEASURE spare_cells [format %d $spare_count]"
puts "MEASURE other_cells [format %d $other_count]"
puts "MEASURE arrival_ns [sta::format_time [$worst data_arrival_time] 3]"
puts "MEASURE slack_ns [sta::format_time [$worst slack] 3]"
puts "MEASURE endpoint [get_full_name [$worst pin]]"
