set program gds
source block/common.tcl

set def [env_or BLOCK_DEF build/block/comparator.def]
set gds [env_or BLOCK_GDS build/block/comparator.gds]
file delete -force $gds

# outline of the DEF, checked before Magic reads it, because a cut file crashes def read
set text [slurp $def DEF]
set design ""
set ended 0
set section ""
set masters {}
set pins {}
foreach line [split $text \n] {
    if {[regexp {^\s*DESIGN\s+(\S+)\s*;} $line -> name]} {
        set design $name
    } elseif {[regexp {^\s*(VIAS|COMPONENTS|PINS|SPECIALNETS|NETS)\s+(\S+)\s*;} $line -> name count]} {
        if {$section ne ""} {
            fail "$def: $name starts inside $section"
        }
        if {![string is digit -strict $count]} {
            fail "$def: $name has no count"
        }
        set section $name
        set declared($name) $count
        set found($name) 0
    } elseif {[regexp {^\s*END\s+(\S+)} $line -> name]} {
        if {$name eq $section} {
            set section ""
        } elseif {$section ne ""} {
            fail "$def: END $name inside $section"
        } elseif {$name eq "DESIGN"} {
            set ended 1
        }
    } elseif {$section ne "" && [regexp {^\s*-\s+(\S+)\s*(\S*)} $line -> name master]} {
        incr found($section)
        if {$section eq "COMPONENTS"} {
            lappend masters $master
        } elseif {$section eq "PINS"} {
            lappend pins $name
        }
    }
}
if {$design eq ""} {
    fail "$def names no DESIGN"
}
if {$section ne ""} {
    fail "$def: $section is not closed"
}
if {!$ended} {
    fail "$def has no END DESIGN"
}
if {![info exists declared(COMPONENTS)]} {
    fail "$def has no COMPONENTS"
}
foreach name [array names declared] {
    if {$found($name) != $declared($name)} {
        fail "$def declares $declared($name) $name but holds $found($name)"
    }
}

# layouts of the placed cells, not their abstracts
lef read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
foreach cell [lsort -unique $masters] {
    set path cells/$cell/$cell.mag
    if {![file readable $path]} {
        fail "no layout $path for cell $cell of $def"
    }
    load $path
}

def read $def
if {[cellname list self] ne $design} {
    fail "Magic made no cell $design from $def"
}
set placed [llength [cellname list childinst $design]]
if {$placed != $declared(COMPONENTS)} {
    fail "$design holds $placed instances, but $def places $declared(COMPONENTS)"
}
select top cell
foreach pin $pins {
    if {[port $pin index] eq ""} {
        fail "pin $pin of $def has no label in $design"
    }
}

file mkdir [file dirname $gds]
gds write $gds
if {![file exists $gds] || ![file size $gds]} {
    fail "Magic wrote no $gds"
}
puts "gds: $gds written, $placed instances, [llength $pins] pins"
quit -noprompt
