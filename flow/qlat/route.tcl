set flow_start [clock milliseconds]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set placed $::env(BLOCK_DEF)
set out $::env(BLOCK_OUT)
set design $::env(BLOCK_NAME)
set threads $::env(NUM_CORES)
set iterations $::env(ROUTE_ITERATIONS)
file mkdir $out

# leaf cells and the placement
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach lef $::env(BLOCK_LEFS) {
  read_lef $lef
}
read_def $placed
source $platform/make_tracks.tcl

set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if {[$inst getPlacementStatus] != "FIRM" && [$inst getPlacementStatus] != "LOCKED"} {
    error "[$inst getName] is not fixed in $placed"
  }
}

# supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# power grid
# The Metal1 rails of the rows are joined by Metal4 straps, which are the block's supply pins, so that a
# user's grid reaches them from above.
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 0.84 -pitch 12.6 -offset 3.15
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# routing
# Signals use Metal2 to Metal4, so that Metal5 and the top metals stay free above the block. Detailed routing
# stops after a fixed count of iterations, and any violation left fails the block.
set ::env(MIN_ROUTING_LAYER) Metal2
set ::env(MAX_ROUTING_LAYER) Metal4
source $platform/fastroute.tcl
set_thread_count $threads
global_route -congestion_report_file $out/congestion.rpt
set start [clock milliseconds]
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter $iterations -verbose 1
puts [format "%s: detailed routing took %.1f s on %d threads" $design [expr {([clock milliseconds] - $start) / 1000.0}] $threads]
set violations [detailed_route_num_drvs]
if {$violations > 0} {
  error "detailed_route left $violations violations after $iterations iterations; see $out/route_drc.rpt"
}
puts [format "%s: the flow took %.1f s" $design [expr {([clock milliseconds] - $flow_start) / 1000.0}]]

# results
write_db $out/routed.odb
write_def $out/routed.def
write_abstract_lef -bloat_occupied_layers $out/$design.lef
