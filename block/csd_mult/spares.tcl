# ----------------------------------------------------------------------------
# spares.tcl: spare cells for metal-only changes
# ----------------------------------------------------------------------------

# Runs after the floorplan (POST_FLOORPLAN_TCL), once dead logic has been
# removed. SPARE_TIE is "cell port" of the tie-low output and SPARE_CELLS the
# masters of one spare group. Every input of a spare is tied low by the
# group's own tie cell, and its outputs stay open for a later change.
#
# The spares are not made dont_touch, because global_connect skips such
# cells and their supply pins would stay open. No later step of the flow
# removes a cell that drives nothing, but remove_buffers takes out a
# buffer, so the group holds none.

set block [ord::get_db_block]

proc spare_master { name } {
  set master [[ord::get_db] findMaster $name]
  if { $master eq "NULL" } {
    error "spares: no master $name in the loaded LEFs"
  }
  return $master
}

# ---- tie -----------------------------------------------------------------------

lassign $::env(SPARE_TIE) tie_name tie_port
set tie [odb::dbInst_create $block [spare_master $tie_name] spare_tie]
set tie_low [odb::dbNet_create $block spare_tie_low]
set tie_term [$tie findITerm $tie_port]
if { $tie_term eq "NULL" } {
  error "spares: $tie_name has no pin $tie_port"
}
$tie_term connect $tie_low

# ---- group ---------------------------------------------------------------------

set count 0
foreach name $::env(SPARE_CELLS) {
  set inst [odb::dbInst_create $block [spare_master $name] spare_$count\_$name]
  foreach term [$inst getITerms] {
    set mterm [$term getMTerm]
    if { [$mterm getSigType] ni {SIGNAL CLOCK} } {
      continue
    }
    if { [$mterm getIoType] eq "INPUT" } {
      $term connect $tie_low
    }
  }
  incr count
}

puts "spares: $count cells tied low by $tie_name [get_full_name [get_cells spare_tie]]"
