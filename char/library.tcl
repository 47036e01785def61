namespace eval char {
    variable cells {}
    variable transitions {}
    variable loads {}
    variable rails {VPWR VGND VPB VNB}
}

# corners from the [[corner]] blocks of the limits file

proc char::read_lines {path what} {
    if {![file readable $path]} {
        error "$what $path cannot be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc char::read_corners {path} {
    set lines [read_lines $path "limits file"]

    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[string index $text 0] eq "\["} {
            if {$inside} {
                lappend corners [check_corner $current $path $start]
            }
            set inside [expr {$text eq "\[\[corner\]\]"}]
            if {!$inside && [string match {\[*corner*} $text]} {
                error "$path:$number: garbled corner header '$text'"
            }
            set current {}
            set start $number
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*("[^"]*"|[-+0-9.eE]+)\s*(#.*)?$} $text -> key value]} {
            error "$path:$number: garbled line in a corner block '$text'"
        }
        if {$key ni {name process vdd temp}} {
            error "$path:$number: corner key '$key' is not handled by the characteriser"
        }
        if {[dict exists $current $key]} {
            error "$path:$number: corner key '$key' given twice"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners [check_corner $current $path $start]
    }

    if {[llength $corners] == 0} {
        error "$path holds no \[\[corner\]\] block"
    }
    set names {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {$name in $names} {
            error "$path: corner $name is defined twice"
        }
        lappend names $name
    }
    return $corners
}

proc char::check_corner {corner path start} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path:$start: corner block has no $key"
        }
    }
    foreach key {name process} {
        if {![regexp {^"(.*)"$} [dict get $corner $key] -> text]} {
            error "$path:$start: corner $key must be a quoted string"
        }
        dict set corner $key $text
    }
    dict with corner {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "$path:$start: corner name '$name' is not a plain word"
        }
        if {$process ni {tt ss ff sf fs}} {
            error "$path:$start: corner $name has unknown process '$process'"
        }
        if {![string is double -strict $vdd] || $vdd <= 0} {
            error "$path:$start: corner $name has a bad vdd '$vdd'"
        }
        if {![string is double -strict $temp]} {
            error "$path:$start: corner $name has a bad temp '$temp'"
        }
    }
    return $corner
}

proc char::find_corner {corners name path} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "corner $name is not in $path"
}

# cell table

proc char::cell {name body} {
    variable cells
    set entry [dict create name $name legal 1 noarc {} quiet {} charge half]
    foreach {key value} $body {
        if {$key ni {area inputs outputs legal noarc quiet charge}} {
            error "cell $name: unknown key '$key'"
        }
        dict set entry $key $value
    }
    foreach key {area inputs outputs} {
        if {![dict exists $entry $key]} {
            error "cell $name: no $key"
        }
    }
    if {![string is double -strict [dict get $entry area]]} {
        error "cell $name: area is not a number"
    }
    if {[dict get $entry charge] ni {half whole}} {
        error "cell $name: charge must be half or whole, not '[dict get $entry charge]'"
    }
    foreach pin [dict get $entry noarc] {
        if {$pin ni [dict get $entry inputs]} {
            error "cell $name: noarc pin $pin is not an input"
        }
    }
    set zeros {}
    foreach pin [dict get $entry inputs] {
        dict set zeros $pin 0
    }
    foreach {output function} [dict get $entry outputs] {
        if {[constant $entry] && [string trim $function] ni {0 1}} {
            error "cell $name: output $output of a cell with no inputs must be \"0\" or \"1\", not '$function'"
        }
        if {[catch {evaluate $function $zeros} message]} {
            error "cell $name: output $output: $message"
        }
    }
    if {[dict exists $cells $name]} {
        error "cell $name is listed twice"
    }
    dict set cells $name $entry
}

# tie cells have no inputs, and their outputs are checked at the operating point

proc char::constant {entry} {
    return [expr {![llength [dict get $entry inputs]]}]
}

proc char::load_table {path} {
    variable cells
    variable transitions
    variable loads
    set cells {}
    source $path
    if {[llength $transitions] < 2 || [llength $loads] < 2} {
        error "$path: transition and load axes need two points or more"
    }
    foreach axis [list $transitions $loads] {
        set last 0
        foreach value $axis {
            if {![string is double -strict $value] || $value <= $last} {
                error "$path: axis values must rise from above zero: $axis"
            }
            set last $value
        }
    }
    return $cells
}

# boolean functions in Liberty syntax

proc char::evaluate {expression state} {
    set text $expression
    set tcl ""
    while {$text ne ""} {
        if {[regexp {^\s+(.*)$} $text -> text]} {
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $text -> pin text]} {
            if {![dict exists $state $pin]} {
                error "expression '$expression' names unknown pin $pin"
            }
            append tcl [dict get $state $pin]
            continue
        }
        set token [string index $text 0]
        set text [string range $text 1 end]
        switch -- $token {
            0 - 1 - ( - ) - ^ - ! { append tcl $token }
            & - * { append tcl & }
            | - + { append tcl | }
            default { error "expression '$expression' has an unreadable '$token'" }
        }
    }
    if {[catch {expr $tcl} value]} {
        error "expression '$expression' cannot be evaluated"
    }
    return [expr {$value ? 1 : 0}]
}

proc char::states {pins} {
    set states [list {}]
    foreach pin $pins {
        set next {}
        foreach state $states {
            lappend next [dict replace $state $pin 0] [dict replace $state $pin 1]
        }
        set states $next
    }
    return $states
}

proc char::legal {entry state} {
    return [evaluate [dict get $entry legal] $state]
}

proc char::when {state} {
    set terms {}
    foreach pin [lsort [dict keys $state]] {
        lappend terms [expr {[dict get $state $pin] ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# timing arcs: every sensitising legal side state, measured apart

proc char::arcs {entry} {
    set name [dict get $entry name]
    set inputs [dict get $entry inputs]
    set arcs {}
    set driven {}
    foreach {output function} [dict get $entry outputs] {
        foreach pin $inputs {
            if {$pin in [dict get $entry noarc]} {
                continue
            }
            set others [lsearch -all -inline -exact -not $inputs $pin]
            set sides {}
            set senses {}
            foreach side [states $others] {
                set low [dict replace $side $pin 0]
                set high [dict replace $side $pin 1]
                if {![legal $entry $low] || ![legal $entry $high]} {
                    continue
                }
                set before [evaluate $function $low]
                if {$before == [evaluate $function $high]} {
                    continue
                }
                lappend sides $side
                lappend senses [expr {$before ? "negative_unate" : "positive_unate"}]
            }
            if {[llength $sides] == 0} {
                continue
            }
            if {[llength [lsort -unique $senses]] > 1} {
                error "cell $name: arc $pin to $output is not unate"
            }
            lappend arcs [dict create output $output pin $pin sense [lindex $senses 0] sides $sides]
            lappend driven $pin
        }
    }
    foreach pin $inputs {
        if {$pin ni $driven && $pin ni [dict get $entry noarc]} {
            error "cell $name: input $pin reaches no output, list it under noarc"
        }
    }
    return $arcs
}

# a state of the other inputs in which a noarc pin toggles with no output moving

proc char::quiet_state {entry pin} {
    set name [dict get $entry name]
    set others [lsearch -all -inline -exact -not [dict get $entry inputs] $pin]
    set candidates [states $others]
    if {[dict get $entry quiet] ne ""} {
        set candidates [list [dict get $entry quiet]]
    }
    foreach side $candidates {
        if {[lsort [dict keys $side]] ne [lsort $others]} {
            error "cell $name: quiet state '$side' does not set exactly $others"
        }
        set low [dict replace $side $pin 0]
        set high [dict replace $side $pin 1]
        if {![legal $entry $low] || ![legal $entry $high]} {
            continue
        }
        set still 1
        foreach {output function} [dict get $entry outputs] {
            if {[evaluate $function $low] != [evaluate $function $high]} {
                set still 0
            }
        }
        if {$still} {
            return $side
        }
    }
    error "cell $name: no legal state lets $pin toggle with the outputs still"
}

# netlists

proc char::find_netlist {folder cell} {
    foreach path [list [file join $folder $cell.spice] [file join $folder $cell $cell.spice]] {
        if {[file readable $path]} {
            return $path
        }
    }
    error "no netlist for $cell in $folder (looked for $cell.spice and $cell/$cell.spice)"
}

proc char::subckt_ports {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt" || [lindex $words 1] ne $cell} {
            continue
        }
        set ports {}
        foreach word [lrange $words 2 end] {
            if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
                break
            }
            lappend ports $word
        }
        return $ports
    }
    error "$path has no .subckt $cell"
}

proc char::check_ports {entry ports path} {
    variable rails
    set expected [concat [dict get $entry inputs] [dict keys [dict get $entry outputs]] $rails]
    if {[lsort $ports] ne [lsort $expected]} {
        error "$path: ports '$ports' of [dict get $entry name] differ from the table's '[lsort $expected]'"
    }
}
