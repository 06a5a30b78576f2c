set flow_start [clock milliseconds]
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set netlist $::env(ROWBLOCK_NETLIST)
set out $::env(ROWBLOCK_OUT)
set threads $::env(NUM_CORES)
set iterations $::env(ROUTE_ITERATIONS)
set utilisation 0.62
file mkdir $out

# libraries and netlist
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach lef [lsort [glob -nocomplain build/lef/osh_*.lef]] {
  read_lef $lef
}
read_verilog $netlist
link_design rowblock

set block [ord::get_db_block]

# the kit's row, from its LEF
set site NULL
foreach lib [[ord::get_db] getLibs] {
  set found [$lib findSite CoreSite]
  if {$found != "NULL"} {
    set site $found
  }
}
if {$site == "NULL"} {
  error "the kit's LEF has no site CoreSite"
}
set row_height [ord::dbu_to_microns [$site getHeight]]
set site_width [ord::dbu_to_microns [$site getWidth]]

# supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# floorplan
# The core is a square of whole rows and sites, sized from the cells at the block's
# utilisation. No tapcells are placed, since the kit's cells and the project's carry their
# own ties.
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set rows [expr {max(4, int(round(sqrt($area / $utilisation) / $row_height)))}]
set core_width [expr {$site_width * floor($area / $utilisation / ($rows * $row_height) / $site_width)}]
set core_height [expr {$rows * $row_height}]
set margin_x [expr {6 * $site_width}]
set margin_y $row_height
initialize_floorplan -site [$site getName] \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
source $platform/make_tracks.tcl

# power grid
# The platform's ring on the top metals needs a core of 100 um or more, so this block has
# Metal1 rails and a Metal4 and Metal5 mesh, whose Metal5 straps are the supply pins.
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 0.84 -pitch 9.6 -offset 2.4 -extend_to_core_ring
add_pdn_stripe -grid grid -layer Metal5 -width 0.84 -pitch 7.56 -offset 1.89 -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
pdngen

# placement and pins
set ::env(MIN_ROUTING_LAYER) Metal2
set ::env(MAX_ROUTING_LAYER) Metal5
source $platform/fastroute.tcl
global_placement -density [expr {$utilisation + 0.08}] -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density [expr {$utilisation + 0.08}]
detailed_placement
optimize_mirroring
check_placement
puts [format "rowblock: utilisation %.3f of a core of %.2f by %.2f um" \
  [expr {$area / ($core_width * $core_height)}] $core_width $core_height]

# fill
# Decap cells are left out, since they break rule M1.b.
filler_placement {sg13g2_fill_1 sg13g2_fill_2}
check_placement

# routing
# Detailed routing stops after a fixed count of iterations, and any violation left fails the block.
set_thread_count $threads
global_route -congestion_report_file $out/congestion.rpt
set start [clock milliseconds]
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter $iterations -verbose 1
puts [format "rowblock: detailed routing took %.1f s on %d threads" [expr {([clock milliseconds] - $start) / 1000.0}] $threads]
set violations [detailed_route_num_drvs]
if {$violations > 0} {
  error "detailed_route left $violations violations after $iterations iterations; see $out/route_drc.rpt"
}

puts [format "rowblock: the flow took %.1f s" [expr {([clock milliseconds] - $flow_start) / 1000.0}]]

# results
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog -include_pwr_gnd -remove_cells {sg13g2_fill_1 sg13g2_fill_2} $out/6_final.v
