# unleak routed block, phase 1: floorplan, tap columns, power rails, placement and fill in OpenROAD.
# Run as `openroad -no_init -exit block/pnr_place.tcl` with UNLEAK_BLOCK_CFG naming a Tcl file of
# `set cfg(KEY) VALUE` lines that block/run.py writes from the template, the rule file and the kit.
# Every number used below comes from that file; this script holds none of its own.
source $::env(UNLEAK_BLOCK_CFG)
set_thread_count $cfg(threads)

proc um2dbu {v} { return [expr {round($v * [[ord::get_db_tech] getDbUnitsPerMicron])}] }
proc snap_up {v p} { return [expr {ceil($v / $p - 1e-9) * $p}] }

read_lef $cfg(tech_lef)
foreach f $cfg(cell_lefs) { read_lef $f }
foreach f $cfg(liberty) { read_liberty $f }
read_verilog $cfg(netlist)
link_design $cfg(top)
read_sdc $cfg(sdc)

# ---- floorplan: rows of the template site, tap columns at the template's column pitch ----
set db [ord::get_db]
set tap_master [$db findMaster $cfg(tap_cell)]
if {$tap_master eq "NULL" || $tap_master eq ""} { error "unleak: tap cell $cfg(tap_cell) not in the LEF" }
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set tap_w [expr {double([$tap_master getWidth]) / $dbu}]
puts "unleak: tap cell width [$tap_master getWidth] dbu"
set pitch $cfg(tap_pitch)
set ncols $cfg(tap_columns)
set core_w [expr {($ncols - 1) * $pitch + $tap_w}]
set free_w [expr {$core_w - $ncols * $tap_w}]
set cell_w 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set cell_w [expr {$cell_w + double([[$inst getMaster] getWidth]) / $dbu}]
}
set nrows [expr {int(ceil($cell_w / ($cfg(utilization) * $free_w)))}]
if {$nrows < $cfg(min_rows)} { set nrows $cfg(min_rows) }
set core_h [expr {$nrows * $cfg(row_height)}]
set mx [expr {$cfg(margin_sites) * $cfg(site_width)}]
# the floorplan snaps the core origin to whole rows: the vertical margin is whole rows
set my [expr {$cfg(margin_rows) * $cfg(row_height)}]
set die_w [format %.3f [snap_up [expr {$core_w + 2 * $mx}] $cfg(site_width)]]
set die_h [format %.3f [expr {$core_h + 2 * $my}]]
set core [list [format %.3f $mx] [format %.3f $my] [format %.3f [expr {$mx + $core_w}]] [format %.3f [expr {$my + $core_h}]]]
puts "unleak: cell width [format %.3f $cell_w] um, rows $nrows, core $core, die $die_w x $die_h um"
initialize_floorplan -site $cfg(site) -die_area [list 0 0 $die_w $die_h] -core_area $core

# Tracks of the template (Metal1, Metal2) and of the kit's tech LEF (Metal3 and up); vertical layers
# share the Metal2 offset so that vias stack on the cells' pin tracks.
foreach {layer xoff xpitch yoff ypitch} $cfg(tracks) {
  make_tracks $layer -x_offset $xoff -x_pitch $xpitch -y_offset $yoff -y_pitch $ypitch
}

# tap columns: one tap cell per row at core_x + k * pitch (k = 0 .. ncols-1), fixed.
set block [ord::get_db_block]
set r 0
foreach row [$block getRows] {
  set orig [$row getOrigin]
  set orient [$row getOrient]
  for {set k 0} {$k < $ncols} {incr k} {
    set inst [odb::dbInst_create $block $tap_master "tap_r${r}_c${k}"]
    $inst setOrient $orient
    $inst setLocation [expr {[lindex $orig 0] + [um2dbu [expr {$k * $pitch}]]}] [lindex $orig 1]
    $inst setPlacementStatus FIRM
  }
  incr r
}
puts "unleak: tap columns $ncols at pitch $pitch um, [expr {$ncols * $r}] $cfg(tap_cell) instances"

# ---- power: the cells' Metal1 rails joined by Metal2 straps over the tap columns ----
add_global_connection -net $cfg(power_net) -pin_pattern "^$cfg(power_net)\$" -power
add_global_connection -net $cfg(ground_net) -pin_pattern "^$cfg(ground_net)\$" -ground
global_connect
set_voltage_domain -name CORE -power $cfg(power_net) -ground $cfg(ground_net)
# strap pair (VSS, VDD) centred on the first and the last Metal2 track over the tap cell, at the kit's
# Metal2 minimum width; their edge-to-edge space must meet the kit's Metal2 space
set tap_sites [expr {int(round($tap_w / $cfg(site_width)))}]
set strap_w $cfg(strap_width)
set strap_sp [format %.3f [expr {($tap_sites - 1) * $cfg(site_width) - $strap_w}]]
if {$tap_sites < 2 || $strap_sp < $cfg(strap_min_space)} {
  error "unleak: $cfg(tap_cell) is $tap_sites sites wide; no room for a Metal2 strap pair over it"
}
# pdngen: -offset is the centre line of the first strap, -spacing is edge to edge
set strap_off [format %.3f [expr {$cfg(site_width) / 2.0}]]
define_pdn_grid -name grid -voltage_domains CORE -pins $cfg(strap_layer)
add_pdn_stripe -grid grid -layer Metal1 -width $cfg(rail_width) -followpins
add_pdn_stripe -grid grid -layer $cfg(strap_layer) -width $strap_w -spacing $strap_sp \
  -pitch $pitch -offset $strap_off -extend_to_boundary
add_pdn_connect -grid grid -layers [list Metal1 $cfg(strap_layer)]
pdngen

# ---- placement (OpenROAD global and detailed placement; the seed-free placers are deterministic) ----
place_pins -hor_layers $cfg(pin_hor_layer) -ver_layers $cfg(pin_ver_layer) \
  -min_distance $cfg(pin_min_distance_tracks) -min_distance_in_tracks
global_placement -density $cfg(place_density) -skip_io
detailed_placement
# ---- fill: every site left free between cells gets a fill cell (widest first), so that no gap of
# the rows' NWell and ThickGateOx is left between neighbours ----
filler_placement -prefix $cfg(fill_prefix) $cfg(fill_cells)
check_placement -verbose

# dump of rows and instances for block/rows.py (units: database units)
set fh [open $cfg(out_dir)/placed_dump.txt w]
puts $fh "dbu $dbu"
set r 0
foreach row [$block getRows] {
  set o [$row getOrigin]
  puts $fh "row $r [lindex $o 0] [lindex $o 1] [$row getOrient] [$row getSiteCount] [[$row getSite] getWidth]"
  incr r
}
foreach inst [$block getInsts] {
  set l [$inst getLocation]
  puts $fh "inst [$inst getName] [[$inst getMaster] getName] [lindex $l 0] [lindex $l 1] [[$inst getMaster] getWidth] [$inst getPlacementStatus]"
}
close $fh
write_db $cfg(out_dir)/placed.odb
puts "unleak: placement done"
