#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here library.tcl]
source [file join $here deck.tcl]
source [file join $here liberty.tcl]

proc usage {message} {
    puts stderr "char: $message"
    puts stderr "usage: tclsh char/char.tcl (--corner NAME | --all) \[--netlists DIR\] \[--out DIR\] \[--limits FILE\] \[--table FILE\] \[--work DIR\] \[--cells LIST\] \[--results LOG \[--errors LOG\]\]"
    exit 2
}

proc characterise {options corner} {
    set name [dict get $corner name]
    set began [clock milliseconds]

    set cells [char::load_table [dict get $options table]]
    if {[dict get $options cells] ne ""} {
        set chosen {}
        foreach cell [dict get $options cells] {
            if {![dict exists $cells $cell]} {
                error "cell $cell is not in [dict get $options table]"
            }
            dict set chosen $cell [dict get $cells $cell]
        }
        set cells $chosen
    }
    set probes [char::plan $cells [dict get $options netlists]]

    # the given log stands in for a run
    if {[dict get $options results] ne ""} {
        set log [dict get $options results]
        set errors [dict get $options errors]
    } else {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set"
        }
        set log [char::simulate $corner $cells $probes \
            [file join [dict get $options work] $name] $::env(PDK_ROOT)]
        set errors [file rootname $log].err
    }

    set results [char::read_results $log $probes $cells $errors]
    set figures [char::figures $corner $cells $probes $results]
    set path [file join [dict get $options out] zh33__$name.lib]
    char::write_atomic $path [char::liberty $corner $cells $figures [dict get $options netlists]]

    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    puts "char: $path written, [dict size $cells] cells, [llength $probes] probes, [format %.1f $seconds] s"
}

set options [dict create corner "" all 0 netlists build/extracted out lib \
    limits signoff/zh33.limits.toml table [file join $here cells.tcl] work build/char \
    cells "" results "" errors ""]
for {set k 0} {$k < [llength $argv]} {incr k} {
    set flag [lindex $argv $k]
    if {$flag eq "--all"} {
        dict set options all 1
        continue
    }
    set key [string range $flag 2 end]
    if {![string match --* $flag] || $key ni {corner netlists out limits table work cells results errors}} {
        usage "unknown option $flag"
    }
    if {[incr k] >= [llength $argv]} {
        usage "$flag needs a value"
    }
    dict set options $key [lindex $argv $k]
}
if {([dict get $options corner] eq "") == ![dict get $options all]} {
    usage "give exactly one of --corner and --all"
}

if {[catch {
    set corners [char::read_corners [dict get $options limits]]
    if {[dict get $options all]} {
        set chosen $corners
    } else {
        set chosen [list [char::find_corner $corners [dict get $options corner] [dict get $options limits]]]
    }
    foreach corner $chosen {
        characterise $options $corner
    }
} message]} {
    puts stderr "char: $message"
    exit 1
}
