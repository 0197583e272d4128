proc fail {message} {
    puts "hilint flow: failed: $message"
    exit 1
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc need_file {path} {
    if {![file readable $path]} {
        fail "missing input $path"
    }
    return $path
}

# INPUTS
set tech_lef [need_file [need HILINT_TECH_LEF]]
set cell_lefs [need HILINT_LEFS]
set netlist [need_file [need HILINT_NETLIST]]
set liberty [need_file [need HILINT_LIBERTY]]
set top [need HILINT_TOP]
set out [need HILINT_OUT]
set utilisation [need HILINT_UTILISATION]
set tap [need HILINT_TAP]
set fills [need HILINT_FILLS]
set site [need HILINT_SITE]
set site_width [need HILINT_SITE_WIDTH]
set track_pitch [need HILINT_TRACK_PITCH]
set track_offset [need HILINT_TRACK_OFFSET]
set rail_width [need HILINT_RAIL_WIDTH]
set_thread_count [need HILINT_THREADS]
file mkdir $out

read_lef $tech_lef
foreach path $cell_lefs {
    read_lef [need_file $path]
}
read_liberty $liberty
read_verilog $netlist
link_design $top

# FLOORPLAN
# The core is sized from the netlist's cell area, in whole rows and whole
# sites, and starts on whole sites and whole row pairs so that the cells' pins
# land on the routing tracks.
set row_height [need HILINT_ROW_HEIGHT]
set cell_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set target [expr {$cell_area * 100.0 / $utilisation}]
set rows [expr {max(2, round(sqrt($target) / $row_height))}]
set sites [expr {int(ceil($target / ($rows * $row_height) / $site_width))}]
set margin_x [expr {10 * $site_width}]
set margin_y [expr {2 * $row_height}]
set core_x [expr {$margin_x + $sites * $site_width}]
set core_y [expr {$margin_y + $rows * $row_height}]
initialize_floorplan -site $site -core_area [list $margin_x $margin_y $core_x $core_y] \
    -die_area [list 0 0 [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]]

set core [ord::get_db_core]
puts "hilint flow: core [ord::dbu_to_microns [$core xMin]] [ord::dbu_to_microns [$core yMin]]\
    [ord::dbu_to_microns [$core xMax]] [ord::dbu_to_microns [$core yMax]] um"

# Vertical tracks at the template's offset from each site edge, horizontal
# tracks on multiples of the track pitch. The kit's Metal2 offset of 0 would
# put every Metal2 track on a cell edge.
set vertical_offset [expr {$margin_x + $track_offset}]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $vertical_offset -x_pitch $site_width -y_offset 0 -y_pitch $track_pitch
}

# TAPS
# Every cell ties its own wells through its rings, so the taps only end each
# row and repeat at a loose distance.
tapcell -distance 40 -tapcell_master $tap -endcap_master $tap

# POWER
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.84 -pitch 19.2 -offset 4.8
add_pdn_stripe -grid core -layer Metal5 -width 0.84 -pitch 18.48 -offset 4.62
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# PINS AND PLACEMENT
set_routing_layers -signal Metal2-Metal5
set_io_pin_constraint -direction INPUT -region left:*
set_io_pin_constraint -direction OUTPUT -region right:*
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density [expr {$utilisation / 100.0 + 0.05}]
detailed_placement
check_placement
filler_placement $fills
check_placement

# ROUTING
global_route -verbose
detailed_route -output_drc $out/drt_violations.rpt -verbose 1

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial]} {
        continue
    }
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals > 1 && [$net getWire] eq "NULL"} {
        puts "hilint flow: unrouted net [$net getName]"
        incr unrouted
    }
}
puts "hilint flow: unrouted nets $unrouted"

write_db $out/$top.odb
write_def $out/$top.def

# FIGURES FOR THE REPORT
set block [ord::get_db_block]
set area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr count [$master getName]
    if {[$master getName] ni $fills} {
        set area [expr {$area + [$master getWidth] * [$master getHeight]}]
    }
}
foreach name [lsort [dict keys $count]] {
    puts "hilint flow: instances $name [dict get $count $name]"
}
set core_area [expr {double([$core dx]) * [$core dy]}]
puts "hilint flow: utilisation [format %.4f [expr {$area / $core_area}]]"

# Pins on routed nets by the layer of the cell's pin shape
foreach net [$block getNets] {
    if {[$net isSpecial]} {
        continue
    }
    foreach iterm [$net getITerms] {
        set mterm [$iterm getMTerm]
        set layer [[lindex [[lindex [$mterm getMPins] 0] getGeometry] 0] getTechLayer]
        dict incr reached "[[$mterm getMaster] getName] [$mterm getName] [$layer getName]"
    }
}
foreach key [lsort [dict keys $reached]] {
    puts "hilint flow: reached $key [dict get $reached $key]"
}

# Access point that pin access chose for each instance pin, in the cell's own um
foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
        if {[$iterm getSigType] ne "SIGNAL" || [$iterm getNet] eq "NULL"} {
            continue
        }
        set master [[$inst getMaster] getName]
        set pin [[$iterm getMTerm] getName]
        set points [$iterm getPrefAccessPoints]
        if {[llength $points] == 0} {
            puts "hilint flow: no access $master [$inst getName] $pin"
        }
        foreach access $points {
            lassign [$access getPoint] x y
            puts "hilint flow: access $master $pin [[$access getLayer] getName]\
                [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]"
        }
    }
}

puts "hilint flow: done"
