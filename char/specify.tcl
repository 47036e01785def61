#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here library.tcl]
source [file join $here liberty.tcl]

proc usage {message} {
    puts stderr "specify: $message"
    puts stderr "usage: tclsh char/specify.tcl \[--cells DIR\] \[--table FILE\] \[--point I J\] \[LIBERTY\]"
    exit 2
}

# liberty reader: groups become {group NAME ARGS ITEMS}, attributes {attr NAME VALUE}

proc tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
}

proc parse_items {tokens position} {
    upvar $position k
    set items {}
    while {$k < [llength $tokens] && [lindex $tokens $k] ne "\}"} {
        set name [lindex $tokens $k]
        set next [lindex $tokens [incr k]]
        if {$next eq ":"} {
            set value {}
            while {[incr k] < [llength $tokens] && [lindex $tokens $k] ne ";"} {
                lappend value [string trim [lindex $tokens $k] \"]
            }
            incr k
            lappend items [list attr $name [join $value]]
        } elseif {$next eq "("} {
            set arguments {}
            while {[incr k] < [llength $tokens] && [lindex $tokens $k] ne ")"} {
                if {[lindex $tokens $k] ne ","} {
                    lappend arguments [string trim [lindex $tokens $k] \"]
                }
            }
            set after [lindex $tokens [incr k]]
            if {$after eq "\{"} {
                incr k
                lappend items [list group $name $arguments [parse_items $tokens k]]
                if {[lindex $tokens $k] ne "\}"} {
                    error "unclosed group $name"
                }
                incr k
            } else {
                if {$after eq ";"} {
                    incr k
                }
                lappend items [list attr $name $arguments]
            }
        } else {
            error "unreadable Liberty near '$name $next'"
        }
    }
    return $items
}

proc read_liberty {path} {
    if {![file readable $path]} {
        error "Liberty $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set k 0
    set items [parse_items [tokens $text] k]
    if {[llength $items] != 1 || [lindex $items 0 0] ne "group" || [lindex $items 0 1] ne "library"} {
        error "$path does not hold one library group"
    }
    return [lindex $items 0 3]
}

proc groups {items type {argument *}} {
    set found {}
    foreach item $items {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type && [string match $argument [lindex $item 2 0]]} {
            lappend found $item
        }
    }
    return $found
}

proc attribute {items name} {
    foreach item $items {
        if {[lindex $item 0] eq "attr" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    error "no attribute $name"
}

proc entry {table i j} {
    set body [lindex $table 3]
    set rows [attribute $body values]
    set index_1 [split [lindex [attribute $body index_1] 0] ,]
    set index_2 [split [lindex [attribute $body index_2] 0] ,]
    if {$i >= [llength $index_1] || $j >= [llength $index_2]} {
        error "point $i $j lies outside the [lindex $table 1] table"
    }
    set value [string trim [lindex [split [lindex $rows $i] ,] $j]]
    if {![string is double -strict $value]} {
        error "[lindex $table 1] has no number at point $i $j"
    }
    return [list $value [string trim [lindex $index_1 $i]] [string trim [lindex $index_2 $j]]]
}

# specify block of one cell

proc specify_lines {library cell i j} {
    set cells [groups $library cell $cell]
    if {[llength $cells] != 1} {
        error "cell $cell is not in the Liberty"
    }
    set lines {}
    set point {}
    foreach pin [groups [lindex $cells 0 3] pin] {
        set output [lindex $pin 2 0]
        foreach timing [groups [lindex $pin 3] timing] {
            set related [attribute [lindex $timing 3] related_pin]
            set delays {}
            foreach table {cell_rise cell_fall} {
                set found [groups [lindex $timing 3] $table]
                if {[llength $found] != 1} {
                    error "$cell $related to $output has no single $table"
                }
                lassign [entry [lindex $found 0] $i $j] value transition load
                if {$value < 0} {
                    error "$cell $related to $output: $table at point $i $j is negative, choose another point"
                }
                lappend delays [format %.3f $value]
                set point "input transition $transition ns and load $load pF"
            }
            lappend lines "        ($related => $output) = ([join $delays {, }]);"
        }
    }
    if {$lines eq ""} {
        error "cell $cell has no timing arc in the Liberty"
    }
    return [concat [list "    // cell_rise and cell_fall at $point" "    specify"] $lines [list "    endspecify"]]
}

proc fill {path lib block} {
    if {![file readable $path]} {
        error "Verilog model $path cannot be read"
    }
    set channel [open $path]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set first [lsearch -regexp $lines {^\s*// specify begin}]
    set last [lsearch -regexp $lines {^\s*// specify end}]
    if {$first < 0 || $last < $first} {
        error "$path has no generated block, add the lines '// specify begin' and '// specify end' before endmodule"
    }
    set begin "    // specify begin: written by char/specify.tcl from $lib"
    set lines [lreplace $lines $first $last $begin {*}$block "    // specify end"]
    char::write_atomic $path [join $lines \n]\n
}

set options [dict create lib lib/zh33__tt_025C_3v30.lib cells cells table [file join $here cells.tcl] point {}]
for {set k 0} {$k < [llength $argv]} {incr k} {
    set flag [lindex $argv $k]
    set key [string range $flag 2 end]
    if {![string match --* $flag] && $k == [llength $argv] - 1} {
        dict set options lib $flag
        continue
    }
    if {![string match --* $flag] || $key ni {cells table point}} {
        usage "unknown option $flag"
    }
    if {$key eq "point"} {
        dict set options point [lrange $argv $k+1 $k+2]
        incr k 2
    } else {
        dict set options $key [lindex $argv [incr k]]
    }
}

if {[catch {
    set cells [char::load_table [dict get $options table]]
    set point [dict get $options point]
    if {$point eq ""} {
        # middle of the tables
        set point [list [expr {[llength $char::transitions] / 2}] [expr {[llength $char::loads] / 2}]]
    }
    if {[llength $point] != 2 || ![string is integer -strict [lindex $point 0]] || ![string is integer -strict [lindex $point 1]]} {
        error "--point needs two table indices"
    }
    set library [read_liberty [dict get $options lib]]
    foreach cell [dict keys $cells] {
        # a tie cell has no arc, so its model is left as written
        if {[char::constant [dict get $cells $cell]]} {
            continue
        }
        set path [file join [dict get $options cells] $cell $cell.v]
        fill $path [dict get $options lib] [specify_lines $library $cell {*}$point]
        puts "specify: $path filled from [dict get $options lib]"
    }
} message]} {
    puts stderr "specify: $message"
    exit 1
}
