# reduce the raw figures of one corner to Liberty units (ns, pF, pJ, nW)

proc char::figures {corner cells probes results} {
    variable transitions
    variable loads
    set vdd [dict get $corner vdd]
    set rows [llength $transitions]
    set columns [llength $loads]

    # leakage current of every legal state, and the level of every constant output
    set leakage {}
    foreach probe $probes {
        if {[dict get $probe kind] eq "leak"} {
            set id [dict get $probe id]
            set name [dict get $probe cell]
            set current [dict get $results [list leak $id]]
            dict set leakage $name [when [dict get $probe state]] $current
            set entry [dict get $cells $name]
            if {[constant $entry]} {
                foreach {output function} [dict get $entry outputs] {
                    set level [dict get $results [list level $id $output]]
                    set want [evaluate $function {}]
                    if {abs($level - $want * $vdd) > 0.05 * $vdd} {
                        error "$name $output does not hold $want (probe $id: $level V)"
                    }
                }
            }
        }
    }

    set figures {}
    set points {}
    set senses {}
    foreach {name entry} $cells {
        dict set figures $name leakage [dict get $leakage $name]
        dict set figures $name arcs {}
        dict set figures $name power {}
    }

    foreach probe $probes {
        set kind [dict get $probe kind]
        if {$kind eq "leak"} {
            continue
        }
        set id [dict get $probe id]
        set name [dict get $probe cell]
        set entry [dict get $cells $name]
        set pin [dict get $probe pin]
        set low [dict replace [dict get $probe state] $pin 0]
        set high [dict replace [dict get $probe state] $pin 1]

        for {set i 0} {$i < $rows} {incr i} {
            for {set j 0} {$j < $columns} {incr j} {
                set load [expr {[lindex $loads $j] * 1e-12}]
                set times [timing [lindex $transitions $i] [lindex $loads $j]]
                set window [dict get $times window]
                foreach edge {1 2} before [list $low $high] after [list $high $low] {
                    set leak [expr {$vdd * ([dict get $leakage $name [when $before]] \
                        + [dict get $leakage $name [when $after]]) / 2}]
                    set energy [expr {-$vdd * [dict get $results [list $i $j p${id}_e$edge]] - $leak * $window}]
                    foreach {output function} [dict get $entry outputs] {
                        set from [evaluate $function $before]
                        set to [evaluate $function $after]
                        set level [dict get $results [list $i $j p${id}_v${edge}_$output]]
                        if {abs($level - $to * $vdd) > 0.05 * $vdd} {
                            error "$name $output did not settle (probe $id, edge $edge, point $i $j: $level V)"
                        }
                        if {!$from && $to} {
                            set energy [expr {$energy - $load * $vdd * $vdd}]
                        }
                    }
                    set charge [dict get $results [list $i $j p${id}_q$edge]]
                    set capacitance [expr {($edge == 1 ? -$charge : $charge) / [charge_swing $entry $vdd]}]
                    lappend capacitances($name,$pin) [expr {$capacitance * 1e12}]

                    # edge 1 is the input rising
                    set direction [expr {$edge == 1 ? "rise" : "fall"}]
                    if {$kind eq "arc"} {
                        set output [dict get $probe output]
                        set moves [expr {[evaluate [dict get $entry outputs $output] $after] ? "rise" : "fall"}]
                        set key [list $output $pin $moves $i $j]
                        set delay [expr {[dict get $results [list $i $j p${id}_d$edge]] * 1e9}]
                        if {![dict exists $points $name $key] || $delay > [lindex [dict get $points $name $key] 0]} {
                            set slew [expr {[dict get $results [list $i $j p${id}_s$edge]] * 1e9}]
                            dict set points $name $key [list $delay $slew [expr {$energy * 1e12}]]
                        }
                        dict set senses $name $output $pin [dict get $probe sense]
                    } elseif {$j == 0} {
                        lappend pinpower($name,$pin,$direction) [expr {$energy * 1e12}]
                    }
                }
            }
        }
    }

    # tables from the slowest side state at each point
    foreach {name entry} $cells {
        if {![dict exists $senses $name]} {
            continue
        }
        dict for {output pins} [dict get $senses $name] {
            dict for {pin sense} $pins {
                set arc [dict create output $output pin $pin sense $sense]
                foreach moves {rise fall} {
                    foreach table {delay slew energy} {
                        set $table {}
                    }
                    for {set i 0} {$i < $rows} {incr i} {
                        foreach table {delay slew energy} {
                            set row($table) {}
                        }
                        for {set j 0} {$j < $columns} {incr j} {
                            lassign [dict get $points $name [list $output $pin $moves $i $j]] d s e
                            lappend row(delay) $d
                            lappend row(slew) $s
                            lappend row(energy) $e
                        }
                        foreach table {delay slew energy} {
                            lappend $table $row($table)
                        }
                    }
                    dict set arc cell_$moves $delay
                    dict set arc ${moves}_transition $slew
                    dict set arc ${moves}_power $energy
                }
                dict with figures $name {
                    lappend arcs $arc
                }
            }
        }
    }

    foreach {name entry} $cells {
        foreach pin [dict get $entry inputs] {
            set values $capacitances($name,$pin)
            set rise 0.0
            set fall 0.0
            foreach {r f} $values {
                set rise [expr {$rise + $r}]
                set fall [expr {$fall + $f}]
            }
            set count [expr {[llength $values] / 2}]
            dict set figures $name capacitance $pin [list [expr {$rise / $count}] [expr {$fall / $count}]]
        }
        foreach pin [dict get $entry noarc] {
            foreach direction {rise fall} {
                dict set figures $name power $pin $direction $pinpower($name,$pin,$direction)
            }
        }
    }
    return $figures
}

# writer

proc char::numbers {values format} {
    return [join [lmap value $values {format $format $value}] ", "]
}

proc char::table {lines indent group template values format} {
    variable transitions
    variable loads
    upvar $lines out
    lappend out "$indent$group ($template) \{"
    lappend out "$indent    index_1 (\"[numbers $transitions %g]\");"
    if {[llength [lindex $values 0]] > 1} {
        lappend out "$indent    index_2 (\"[numbers $loads %g]\");"
        set rows [lmap row $values {format {"%s"} [numbers $row $format]}]
        lappend out "$indent    values ([join $rows ", \\\n$indent        "]);"
    } else {
        lappend out "$indent    values (\"[numbers $values $format]\");"
    }
    lappend out "$indent\}"
}

proc char::liberty {corner cells figures source} {
    variable transitions
    variable loads
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set size "[llength $transitions]x[llength $loads]"

    set out {}
    lappend out "library (zh33__$name) \{"
    lappend out "    comment : \"generated by char/char.tcl at $name with ngspice from the netlists in $source; rerun it, do not edit\";"
    lappend out "    delay_model : table_lookup;"
    lappend out "    time_unit : \"1ns\";"
    lappend out "    voltage_unit : \"1V\";"
    lappend out "    current_unit : \"1mA\";"
    lappend out "    pulling_resistance_unit : \"1kohm\";"
    lappend out "    leakage_power_unit : \"1nW\";"
    lappend out "    capacitive_load_unit (1, pf);"
    lappend out ""
    lappend out "    nom_process : 1;"
    lappend out "    nom_voltage : $vdd;"
    lappend out "    nom_temperature : $temp;"
    lappend out "    operating_conditions ($name) \{"
    lappend out "        process : 1;"
    lappend out "        voltage : $vdd;"
    lappend out "        temperature : $temp;"
    lappend out "    \}"
    lappend out "    default_operating_conditions : $name;"
    lappend out "    voltage_map (VPWR, $vdd);"
    lappend out "    voltage_map (VGND, 0);"
    lappend out "    voltage_map (VPB, $vdd);"
    lappend out "    voltage_map (VNB, 0);"
    lappend out ""
    foreach edge {rise fall} {
        lappend out "    input_threshold_pct_$edge : 50;"
        lappend out "    output_threshold_pct_$edge : 50;"
        lappend out "    slew_lower_threshold_pct_$edge : 20;"
        lappend out "    slew_upper_threshold_pct_$edge : 80;"
    }
    lappend out "    slew_derate_from_library : 1.0;"
    lappend out "    default_max_transition : [lindex $transitions end];"
    lappend out "    default_cell_leakage_power : 0;"
    lappend out "    default_fanout_load : 1;"
    lappend out "    default_inout_pin_cap : 0;"
    lappend out "    default_input_pin_cap : 0;"
    lappend out "    default_output_pin_cap : 0;"
    lappend out "    default_leakage_power_density : 0;"
    lappend out ""
    lappend out "    lu_table_template (delay_$size) \{"
    lappend out "        variable_1 : input_net_transition;"
    lappend out "        variable_2 : total_output_net_capacitance;"
    lappend out "        index_1 (\"[numbers $transitions %g]\");"
    lappend out "        index_2 (\"[numbers $loads %g]\");"
    lappend out "    \}"
    lappend out "    power_lut_template (energy_$size) \{"
    lappend out "        variable_1 : input_transition_time;"
    lappend out "        variable_2 : total_output_net_capacitance;"
    lappend out "        index_1 (\"[numbers $transitions %g]\");"
    lappend out "        index_2 (\"[numbers $loads %g]\");"
    lappend out "    \}"
    lappend out "    power_lut_template (energy_[llength $transitions]) \{"
    lappend out "        variable_1 : input_transition_time;"
    lappend out "        index_1 (\"[numbers $transitions %g]\");"
    lappend out "    \}"

    foreach {cell entry} $cells {
        set figure [dict get $figures $cell]
        set leakage [dict get $figure leakage]
        set total 0.0
        dict for {state current} $leakage {
            set total [expr {$total + $current * $vdd * 1e9}]
        }

        lappend out "" "    cell ($cell) \{"
        lappend out "        area : [dict get $entry area];"
        lappend out "        cell_leakage_power : [format %.6g [expr {$total / [dict size $leakage]}]];"
        dict for {state current} $leakage {
            lappend out "        leakage_power () \{"
            if {$state ne ""} {
                lappend out "            when : \"$state\";"
            }
            lappend out "            value : [format %.6g [expr {$current * $vdd * 1e9}]];"
            lappend out "        \}"
        }
        lappend out "        pg_pin (VPWR) \{"
        lappend out "            pg_type : primary_power;"
        lappend out "            voltage_name : \"VPWR\";"
        lappend out "        \}"
        lappend out "        pg_pin (VGND) \{"
        lappend out "            pg_type : primary_ground;"
        lappend out "            voltage_name : \"VGND\";"
        lappend out "        \}"
        lappend out "        pg_pin (VPB) \{"
        lappend out "            pg_type : nwell;"
        lappend out "            physical_connection : device_layer;"
        lappend out "            voltage_name : \"VPB\";"
        lappend out "        \}"
        lappend out "        pg_pin (VNB) \{"
        lappend out "            pg_type : pwell;"
        lappend out "            physical_connection : device_layer;"
        lappend out "            voltage_name : \"VNB\";"
        lappend out "        \}"

        foreach pin [dict get $entry inputs] {
            lassign [dict get $figure capacitance $pin] rise fall
            lappend out "        pin ($pin) \{"
            lappend out "            direction : input;"
            lappend out "            related_power_pin : \"VPWR\";"
            lappend out "            related_ground_pin : \"VGND\";"
            lappend out "            capacitance : [format %.6f [expr {($rise + $fall) / 2}]];"
            lappend out "            rise_capacitance : [format %.6f $rise];"
            lappend out "            fall_capacitance : [format %.6f $fall];"
            if {[dict exists $figure power $pin]} {
                lappend out "            internal_power () \{"
                foreach direction {rise fall} {
                    table out "                " ${direction}_power energy_[llength $transitions] \
                        [dict get $figure power $pin $direction] %.6g
                }
                lappend out "            \}"
            }
            lappend out "        \}"
        }

        foreach {output function} [dict get $entry outputs] {
            lappend out "        pin ($output) \{"
            lappend out "            direction : output;"
            lappend out "            function : \"$function\";"
            lappend out "            related_power_pin : \"VPWR\";"
            lappend out "            related_ground_pin : \"VGND\";"
            lappend out "            max_capacitance : [lindex $loads end];"
            set timing {}
            set power {}
            foreach arc [dict get $figure arcs] {
                if {[dict get $arc output] ne $output} {
                    continue
                }
                lappend timing "            timing () \{"
                lappend timing "                related_pin : \"[dict get $arc pin]\";"
                lappend timing "                timing_sense : [dict get $arc sense];"
                lappend timing "                timing_type : combinational;"
                foreach table {cell_rise rise_transition cell_fall fall_transition} {
                    table timing "                " $table delay_$size [dict get $arc $table] %.6f
                }
                lappend timing "            \}"
                lappend power "            internal_power () \{"
                lappend power "                related_pin : \"[dict get $arc pin]\";"
                foreach table {rise_power fall_power} {
                    table power "                " $table energy_$size [dict get $arc $table] %.6g
                }
                lappend power "            \}"
            }
            lappend out {*}$timing {*}$power "        \}"
        }
        lappend out "    \}"
    }
    lappend out "\}"
    return [join $out \n]\n
}

proc char::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}
