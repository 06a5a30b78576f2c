set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set source [file dirname [info script]]
set out build/block
set threads 2
if {[info exists ::env(NUM_CORES)] && $::env(NUM_CORES) ne ""} {
  set threads $::env(NUM_CORES)
}
file mkdir $out

# libraries and netlist
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach lef [lsort [glob -nocomplain build/lef/osh_*.lef]] {
  read_lef $lef
}
read_verilog $source/rowblock.v
link_design rowblock

set block [ord::get_db_block]

# supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# floorplan
# The core is sized from the cells at 35% utilisation, with at least four rows, and its corner
# sits on the site grid, so that the rows keep the cells' pins on the tracks. No tapcells are
# placed, since the kit's cells and the project's carry their own ties.
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set row_height 3.78
set site_width 0.48
set rows [expr {max(4, int(ceil(sqrt($area / 0.35) / $row_height)))}]
set core_width [expr {$site_width * ceil($area / 0.35 / ($rows * $row_height) / $site_width)}]
set core_height [expr {$rows * $row_height}]
set margin_x 2.88
set margin_y 3.78
initialize_floorplan -site CoreSite \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# tracks
# The platform's make_tracks.tcl puts 0.48 um in y on Metal1, off the cells' 0.42 um grid.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 2.28 -y_offset 1.64 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# power grid
# The platform's ring on the top metals needs a large core, so a small block has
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
set_routing_layers -signal Metal2-Metal5
global_placement -density 0.5 -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96
global_placement -density 0.5
detailed_placement
optimize_mirroring
check_placement

# fill
# Decap cells are left out, since they break rule M1.b.
filler_placement {sg13g2_fill_1 sg13g2_fill_2}
check_placement

# routing
set_thread_count $threads
global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
if {$violations > 0} {
  error "detailed_route left $violations violations; see $out/route_drc.rpt"
}

# results
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog -include_pwr_gnd -remove_cells {sg13g2_fill_1 sg13g2_fill_2} $out/6_final.v
