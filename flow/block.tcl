# Routed block flow
#
# Run from the project's root, after python -m rampart.block has written
# block.v and cells.tcl into the block's folder:
#
#   openroad -exit -no_init flow/block.tcl
#
# PDK_ROOT names the kit's folder. BLOCK_DIR, BLOCK_ROWS, BLOCK_UTILIZATION
# and BLOCK_THREADS may change the defaults of flow/settings.tcl.

source [file join [file dirname [info script]] settings.tcl]
source [file join $block_dir cells.tcl]

# Threads
set_thread_count $threads
puts "flow: $threads threads, seed $seed"

# Libraries and netlist
read_lef $tech_lef
read_lef lef/rampart_site.lef
read_lef lef/rampart.lef
read_liberty $liberty
read_verilog [file join $block_dir block.v]
link_design $design

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set units [$block getDbUnitsPerMicron]
proc microns {value} { return [expr {double($value) / $::units}] }
proc units {value} { return [expr {round($value * $::units)}] }

# Sizes of the masters
foreach lib [[ord::get_db] getLibs] {
  if {[set found [$lib findSite rampart_site]] ne "NULL"} { set site $found }
}
set site_width [$site getWidth]
set row_height [$site getHeight]
set end_width [[[ord::get_db] findMaster $end_cell] getWidth]
set bias_width [[[$block findInst $bias_instance] getMaster] getWidth]
set cells_width 0
foreach inst [$block getInsts] {
  set cells_width [expr {$cells_width + [[$inst getMaster] getWidth]}]
}

# Row length from the cells' length and the utilization
set sites [expr {int(ceil(double($cells_width) / ($rows * $utilization) / $site_width))}]
set core_width [expr {max($sites * $site_width, $bias_width) + 2 * $end_width}]
set core_height [expr {$rows * $row_height}]
set margin_x [units $margin_x_um]
set margin_y [units $margin_y_um]
puts "flow: $rows rows of [microns $core_width] um for [microns $cells_width] um of cells"

# Rows in alternate flips
initialize_floorplan -site rampart_site \
  -die_area [list 0 0 [microns [expr {$core_width + 2 * $margin_x}]] \
               [microns [expr {$core_height + 2 * $margin_y}]]] \
  -core_area [list [microns $margin_x] [microns $margin_y] \
                [microns [expr {$margin_x + $core_width}]] [microns [expr {$margin_y + $core_height}]]]

# Tracks half a pitch from the die's edge, where the cells have theirs
foreach layer $track_layers {
  set pitch [[$tech findLayer $layer] getPitch]
  set offset [microns [expr {$pitch / 2}]]
  make_tracks $layer -x_pitch [microns $pitch] -x_offset $offset -y_pitch [microns $pitch] -y_offset $offset
}

# Row ends
tapcell -endcap_master $end_cell -endcap_prefix end_

# Bias block at the start of the first row
set bias [$block findInst $bias_instance]
$bias setOrient R0
$bias setOrigin [expr {$margin_x + $end_width}] $margin_y
$bias setPlacementStatus FIRM

# Supplies and bias nets
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
foreach name $bias_nets {
  add_global_connection -net $name -pin_pattern "^[string toupper $name]\$"
}
global_connect
foreach name $bias_nets {
  [$block findNet $name] setSpecial
}

# Power ring and the rails of the rows
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains Core -pins {Metal4}
add_pdn_ring -grid grid -layers {Metal3 Metal4} -widths $ring_width -spacings $ring_spacing \
  -core_offsets $ring_offset
add_pdn_stripe -grid grid -layer Metal1 -width $rail_width -followpins -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal3 Metal4}
pdngen

# Bias straps over the row ends

# Return a box of an instance's master in the block's coordinates
proc placed {inst box} {
  lassign $box left bottom right top
  lassign [$inst getLocation] x y
  set width [[$inst getMaster] getWidth]
  set height [[$inst getMaster] getHeight]
  switch [$inst getOrient] {
    R0 { return [list [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $top}]] }
    MX { return [list [expr {$x + $left}] [expr {$y + $height - $top}] [expr {$x + $right}] [expr {$y + $height - $bottom}]] }
    MY { return [list [expr {$x + $width - $right}] [expr {$y + $bottom}] [expr {$x + $width - $left}] [expr {$y + $top}]] }
    R180 {
      return [list [expr {$x + $width - $right}] [expr {$y + $height - $top}] \
                [expr {$x + $width - $left}] [expr {$y + $height - $bottom}]]
    }
    default { error "flow: [$inst getName] has the orientation [$inst getOrient], which no row gives" }
  }
}

# Gather the end cells' Metal4 pins by column
set metal4 [$tech findLayer Metal4]
foreach name $bias_nets {
  set pin [string toupper $name]
  set columns [dict create]
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne $end_cell} { continue }
    foreach mpin [[[$inst getMaster] findMTerm $pin] getMPins] {
      foreach box [$mpin getGeometry] {
        if {[$box getTechLayer] ne $metal4} { continue }
        lassign [placed $inst [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]] left bottom right top
        dict lappend columns "$left $right" $bottom $top
      }
    }
  }
  if {[dict size $columns] == 0} {
    error "flow: $end_cell has no Metal4 pin $pin for the bias straps"
  }

  # Join each column from its lowest pin to its highest
  set wire [odb::dbSWire_create [$block findNet $name] ROUTED]
  dict for {column heights} $columns {
    lassign $column left right
    set heights [lsort -integer $heights]
    set bottom [lindex $heights 0]
    set top [lindex $heights end]
    odb::dbSBox_create $wire $metal4 $left $bottom $right $top STRIPE
    puts "flow: $name strap on Metal4 from ([microns $left], [microns $bottom]) to ([microns $right], [microns $top])"
  }
}

# Placement, with the pins on the side edges
global_placement -skip_io -density $density
place_pins -hor_layers Metal3 -ver_layers Metal4 -exclude top:* -exclude bottom:*
global_placement -density $density
detailed_placement
optimize_mirroring
check_placement -verbose

# Fill every gap, since a gap would cut the bias tracks
filler_placement $fill_cell
global_connect
check_placement -verbose

# Routing of the signal nets
set_routing_layers -signal $signal_layers
global_route
set violations [file join $block_dir 5_route_drc.rpt]
detailed_route -or_seed $seed -output_drc $violations
if {[file size $violations] > 0} {
  error "flow: the router left violations, listed in $violations"
}

# Results
write_db [file join $block_dir 6_final.odb]
write_def [file join $block_dir 6_final.def]

# Summary
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
set die [$block getDieArea]
puts "flow: die [microns [$die dx]] by [microns [$die dy]] um, [llength [$block getRows]] rows, [llength [$block getInsts]] instances"
dict for {master count} [lsort -stride 2 $counts] {
  puts "flow: $count of $master"
}
