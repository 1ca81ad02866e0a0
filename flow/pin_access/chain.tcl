# ----------------------------------------------------------------------------
# chain.tcl: place and route a chain of etm_inv_1 on the sky130hs tracks
# ----------------------------------------------------------------------------

set platform $::env(FLOW_HOME)/platforms/sky130hs
set run      $::env(PIN_ACCESS_DIR)
set here     [file dirname [info script]]
file mkdir $run
set_thread_count 1

# ---- technology ------------------------------------------------------------

# The kit's technology LEF with the nwell and pwell layers of the cell LEFs'
# body pins, so that OpenROAD keeps VPB and VNB.
set stream [open $platform/lef/sky130_fd_sc_hs.tlef]
set kit [read $stream]
close $stream
set wells "LAYER nwell\n  TYPE MASTERSLICE ;\nEND nwell\n\nLAYER pwell\n  TYPE MASTERSLICE ;\nEND pwell\n\n"
if { [regsub {\nLAYER li1\n} $kit "\n${wells}LAYER li1\n" kit] != 1 } {
  error "no 'LAYER li1' in $platform/lef/sky130_fd_sc_hs.tlef"
}
set stream [open $run/tech.lef w]
puts -nonewline $stream $kit
close $stream

read_lef $run/tech.lef
foreach lef $::env(PIN_ACCESS_LEFS) {
  read_lef $lef
}
read_verilog $here/chain.v
link_design chain

# ---- floorplan and placement -----------------------------------------------

# four rows of 24 sites, so that rows of both orientations carry inverters
initialize_floorplan -site etm_core -die_area {0 0 14.40 19.98} -core_area {1.44 3.33 12.96 16.65}
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
# sky130hs taps every 14 um, which inserts none in 11.52 um rows
tapcell -distance 5 -tapcell_master etm_tap_1
global_placement -density 0.5 -skip_io
detailed_placement
check_placement

# ---- routing ---------------------------------------------------------------

# met1 and above route; li1 is reached only through the pin's mcon
set_routing_layers -signal met1-met5
global_route
detailed_route -or_seed 1 \
  -output_drc $run/route_drc.rpt -verbose 1
write_def $run/chain.def

# the DEF is written first so that a failed route can still be looked at
set stream [open $run/route_drc.rpt]
set violations [regexp -all -line {^violation type} [read $stream]]
close $stream
if { ![design_is_routed] || $violations > 0 } {
  error "route incomplete or with $violations DRC violations, see $run/route_drc.rpt"
}
