source tech/rules.tcl

set program flow
source block/common.tcl

set netlist [env_or BLOCK_NETLIST build/block/comparator_reinforced.v]
set top [env_or BLOCK_TOP comparator]
set out [env_or BLOCK_OUT build/block]
file delete -force $out/$top.odb $out/$top.def

# cell area over core area, taps and fill aside; placement density is 0.1 more and cannot pass 1
set utilisation [env_or BLOCK_UTILISATION 0.5]
if {![string is double -strict $utilisation] || $utilisation <= 0 || $utilisation > 0.9} {
    fail "BLOCK_UTILISATION must lie above 0 and at most 0.9, not $utilisation"
}
# core to die edge, in sites and rows
set margin_sites 10
set margin_rows 1

set tap_master zh33_tap_1
# gaps take the widest fill that fits
set fill_masters {zh33_fill_2 zh33_fill_1}
# tapcell puts taps twice this apart in a row, alternate rows shifted by it, so every
# cell has a tap within it on the row that shares each of its wells
set tap_step 14

# power straps on met4, um
set strap_width 1.6
set strap_pitch 19.2
set strap_offset 4.8

set threads [env_or BLOCK_THREADS 4]
if {![string is digit -strict $threads] || $threads < 1} {
    fail "BLOCK_THREADS must be a whole number of 1 or more, not $threads"
}
set_thread_count $threads

# libraries
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef lef/zh33_site.lef
foreach lef [lsort [glob lef/zh33_*_*.lef]] {
    read_lef $lef
}
read_liberty lib/zh33__tt_025C_3v30.lib

# every instantiated cell needs a LEF, checked here because link names only the first
set text [slurp $netlist netlist]
set modules {}
foreach {match name} [regexp -all -inline -line {^\s*module\s+([A-Za-z_][\w$]*)} $text] {
    lappend modules $name
}
set missing {}
foreach {match cell} [regexp -all -inline -line {^\s*([A-Za-z_][\w$]*)\s+(?:\\\S+|[A-Za-z_][\w$]*)\s*\(} $text] {
    if {$cell eq "module" || [lsearch -exact $modules $cell] >= 0 || [lsearch -exact $missing $cell] >= 0} {
        continue
    }
    if {[[ord::get_db] findMaster $cell] eq "NULL"} {
        lappend missing $cell
    }
}
if {[llength $missing]} {
    fail "no LEF for cell [join $missing {, }] in $netlist"
}
read_verilog $netlist
if {[catch {link_design $top} message]} {
    fail "cannot link $top from $netlist: $message"
}
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]

# LVS reads the block as SPICE, whose readers fold case, so two nets must not differ in case alone
array set spelling {}
foreach net [$block getNets] {
    set name [$net getName]
    set key [string tolower $name]
    if {[info exists spelling($key)]} {
        fail "nets $spelling($key) and $name of $netlist differ in case alone"
    }
    set spelling($key) $name
}
proc um {value} {
    return [expr {double($value) / $::units}]
}

# floorplan, core on whole sites and rows
set site_width [expr {round($zh33(site_width) * $units)}]
set row_height [expr {round($zh33(row_height) * $units)}]
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
}
set rows [expr {int(ceil(sqrt($cell_area / $utilisation) / $row_height))}]
set sites [expr {int(ceil($cell_area / $utilisation / ($rows * $row_height) / $site_width))}]
set core_x [expr {$margin_sites * $site_width}]
set core_y [expr {$margin_rows * $row_height}]
set core_w [expr {$sites * $site_width}]
set core_h [expr {$rows * $row_height}]
initialize_floorplan -site zh33_site \
    -die_area [list 0 0 [um [expr {$core_w + 2 * $core_x}]] [um [expr {$core_h + 2 * $core_y}]]] \
    -core_area [list [um $core_x] [um $core_y] [um [expr {$core_x + $core_w}]] [um [expr {$core_y + $core_h}]]]

# tracks, each layer's other direction on the crossing layer's tracks
foreach {layer crossing} {li1 met1 met1 met2 met2 met1 met3 met4 met4 met3 met5 met5} {
    lassign $zh33(track_$layer) offset pitch
    lassign $zh33(track_$crossing) crossing_offset crossing_pitch
    if {[[[ord::get_db_tech] findLayer $layer] getDirection] eq "VERTICAL"} {
        make_tracks $layer -x_offset $offset -x_pitch $pitch -y_offset $crossing_offset -y_pitch $crossing_pitch
    } else {
        make_tracks $layer -x_offset $crossing_offset -x_pitch $crossing_pitch -y_offset $offset -y_pitch $pitch
    }
}

tapcell -tapcell_master $tap_master -distance $tap_step

# power grid
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width $zh33(rail_width) -followpins
add_pdn_stripe -grid core -layer met4 -width $strap_width -pitch $strap_pitch -offset $strap_offset -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# placement
set density [expr {$utilisation + 0.1}]
global_placement -skip_io -density $density
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance $zh33(row_height) -min_distance 2
global_placement -density $density
detailed_placement
check_placement
filler_placement $fill_masters
check_placement

# routing on met1 and above, reaching the li1 pins through mcon
set_routing_layers -signal met1-met4
global_route
file mkdir $out
detailed_route -or_seed 1 -output_drc $out/${top}_route_drc.rpt
set category [$block findMarkerCategory DRC]
if {$category ne "NULL" && [$category getMarkerCount]} {
    fail "[$category getMarkerCount] routing violations, see $out/${top}_route_drc.rpt"
}

# results
write_db $out/$top.odb
write_def $out/$top.def

proc rst_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths { string repeat = $width }] "  "]
    set lines [list $rule]
    foreach row [list $header {} {*}$rows] {
        if {$row eq {}} {
            lappend lines $rule
            continue
        }
        set i 0
        lappend lines [string trimright [join [lmap cell $row { format %-*s [lindex $widths [incr i]-1] $cell }] "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

set die [$block getDieArea]
set core [$block getCoreArea]
set used 0.0
set reinforced {}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    incr count($name)
    set area($name) [expr {[um [$master getWidth]] * [um [$master getHeight]]}]
    if {[$master getType] ne "CORE_SPACER"} {
        set used [expr {$used + $area($name)}]
    }
    if {[string match zh33_rnand2_* $name]} {
        lassign [$inst getLocation] x y
        lappend reinforced [list [$inst getName] $name [format "%.2f, %.2f" [um $x] [um $y]] [$inst getOrient]]
    }
}
set core_area [expr {[um [$core dx]] * [um [$core dy]]}]

# figures for doc/block.rst
set figures [list \
    [list die [format "%.2f x %.2f um" [um [$die dx]] [um [$die dy]]]] \
    [list core [format "%.2f x %.2f um, %d rows of %d sites" [um [$core dx]] [um [$core dy]] $rows $sites]] \
    [list utilisation [format "%.1f %% (%.1f of %.1f um2, cells and taps over the core)" \
        [expr {100.0 * $used / $core_area}] $used $core_area]] \
    [list taps [format "%d, tapcell distance %.2f um" $count($tap_master) $tap_step]] \
    [list straps [format "met4, %.2f um wide, %.2f um pitch for each net" $strap_width $strap_pitch]]]
set cells {}
foreach name [lsort [array names count]] {
    lappend cells [list $name $count($name) [format %.2f [expr {$count($name) * $area($name)}]]]
}
set handle [open $out/${top}_flow.rst w]
puts $handle [rst_table {figure value} $figures]
puts $handle ""
puts $handle [rst_table {cell instances "area (um2)"} $cells]
puts $handle ""
puts $handle [rst_table {instance cell "origin (um)" orientation} [lsort -index 0 $reinforced]]
close $handle
puts "flow: $out/$top.odb and $out/$top.def written"
