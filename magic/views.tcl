# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/views.tcl CELL ...
# writes build/gds/CELL.gds and build/lef/CELL.lef after checking each layout against tech/rules.tcl

source tech/rules.tcl
source magic/frame.tcl

set cells [lrange $argv [lsearch -exact $argv magic/views.tcl]+1 end]
if {![llength $cells]} {
    puts stderr "views: no cell named"
    exit 1
}
file mkdir build/gds build/lef

foreach cell $cells {
    set path cells/$cell/$cell.mag
    if {[catch {frame_check $path} message]} {
        puts stderr "views: $message"
        exit 1
    }
    file delete -force build/gds/$cell.gds build/lef/$cell.lef
    load $path
    select top cell
    gds write build/gds/$cell.gds
    lef write build/lef/$cell.lef
    if {![file size build/gds/$cell.gds] || ![file size build/lef/$cell.lef]} {
        puts stderr "views: $cell: Magic wrote no GDS or LEF"
        exit 1
    }
    puts "views: $cell written"
}
quit -noprompt
