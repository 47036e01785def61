namespace eval char {
    variable start 1e-10
}

# probes: one instance for each arc side state, noarc pin and leakage state

proc char::plan {cells folder} {
    set probes {}
    set number 0
    foreach {name entry} $cells {
        set netlist [file normalize [find_netlist $folder $name]]
        set ports [subckt_ports $netlist $name]
        check_ports $entry $ports $netlist
        set base [dict create cell $name netlist $netlist ports $ports]

        foreach arc [arcs $entry] {
            foreach side [dict get $arc sides] {
                lappend probes [dict merge $base [dict create id [incr number] kind arc \
                    pin [dict get $arc pin] output [dict get $arc output] \
                    sense [dict get $arc sense] state $side]]
            }
        }
        foreach pin [dict get $entry noarc] {
            lappend probes [dict merge $base [dict create id [incr number] kind pin \
                pin $pin state [quiet_state $entry $pin]]]
        }
        foreach state [states [dict get $entry inputs]] {
            if {[legal $entry $state]} {
                lappend probes [dict merge $base [dict create id [incr number] kind leak \
                    pin {} state $state]]
            }
        }
    }
    return $probes
}

# windows of a grid point, in seconds. each edge is made by its own instance,
# which starts from the operating point, because inner nodes of the Schmitt cells
# drift for long after an edge and an edge from the settled state is slower (by 5%
# for zh33_schmitt_nand2_1 rising into 0.18 pF at ss_125C_3v30). a window allows
# two ramps and 100 kohm into the load, and an output that has not settled by its
# end stops the run.
# integration is gear with trtol 0.15, as in the sign-off tool's own runs, and the
# step is capped at 1/100 of the window. delays and slews of zh33_inv_1 and the
# two Schmitt cells then stayed within 0.7% of a trapezoidal run with a step 80
# times finer and reltol 1e-4, up to 10 ns inputs. the trapezoidal rule at 1/400
# gave Schmitt output slews 7% too long at 6 ns inputs.

proc char::timing {transition load} {
    variable start
    set ramp [expr {$transition * 1e-9 / 0.6}]
    set window [expr {2 * $ramp + 1e-9 + $load * 1e-12 * 1e5}]
    return [dict create ramp $ramp window $window \
        stop [expr {$start + $window}] end [expr {$start + 1.01 * $window}] \
        step [expr {$window / 100}]]
}

# the input's charge is taken up to its own half swing, because a driver's delay to
# half VPWR depends on the charge that its load has drawn by then. The Miller charge
# of a load gate comes mostly after that, once its output moves, and counted over the
# whole swing it made OpenSTA time the comparator's lead paths up to 19 % slower than
# ngspice. A cell whose table entry says "charge whole" keeps the whole swing.

proc char::charge_end {entry ramp stop} {
    variable start
    if {[dict get $entry charge] eq "whole"} {
        return $stop
    }
    return [expr {$start + $ramp / 2}]
}

proc char::charge_swing {entry vdd} {
    return [expr {[dict get $entry charge] eq "whole" ? $vdd : $vdd / 2.0}]
}

# names of the figures that each grid point must give

proc char::expected {probe cells} {
    set id [dict get $probe id]
    set names {}
    foreach edge {1 2} {
        lappend names p${id}_e$edge p${id}_q$edge
        if {[dict get $probe kind] eq "arc"} {
            lappend names p${id}_d$edge p${id}_s$edge
        }
        foreach output [dict keys [dict get $cells [dict get $probe cell] outputs]] {
            lappend names p${id}_v${edge}_$output
        }
    }
    return $names
}

# names of an instance: the probe, and the edge it makes unless it only leaks

proc char::tag {probe edge} {
    return [dict get $probe id][expr {$edge eq "" ? "" : "_$edge"}]
}

proc char::node {probe edge port} {
    set tag [tag $probe $edge]
    switch -- $port {
        VPWR - VPB { return p$tag }
        VGND - VNB { return 0 }
    }
    if {$port eq [dict get $probe pin]} {
        return i$tag
    }
    if {[dict exists $probe state $port]} {
        return [expr {[dict get $probe state $port] ? "hi" : "0"}]
    }
    return o${tag}_$port
}

proc char::header {title corner probes pdk} {
    set lines {}
    lappend lines "* $title at [dict get $corner name]"
    lappend lines ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    lappend lines ".option seed=1 method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    foreach netlist [lsort -unique [lmap probe $probes {dict get $probe netlist}]] {
        lappend lines ".include $netlist"
    }
    return $lines
}

# leakage states and tie cells sit in a circuit of their own, solved only at its
# operating point after the grid. In the main circuit every such instance was solved
# at every time step of every transient: the tt_025C_3v30 session took 505 s that way
# and 214 s with the static circuit and only the measured vectors saved, run side by
# side. Delays and slews moved by 0.13% at most. Any instance added to the main
# circuit moves the other cells' figures in the sixth digit.

proc char::static {cells probes} {
    set static {}
    set moving {}
    foreach probe $probes {
        if {[dict get $probe kind] eq "leak" || [constant [dict get $cells [dict get $probe cell]]]} {
            lappend static $probe
        } else {
            lappend moving $probe
        }
    }
    return [list $static $moving]
}

proc char::static_deck {corner cells probes pdk} {
    set static [lindex [static $cells $probes] 0]
    if {![llength $static]} {
        return ""
    }
    set lines [header "zh33 leakage and tie cells" $corner $static $pdk]
    lappend lines "vhi hi 0 {vdd}"
    foreach probe $static {
        set id [dict get $probe id]
        set nodes [lmap port [dict get $probe ports] {node $probe "" $port}]
        lappend lines "" "vp$id p$id 0 {vdd}" "x$id [join $nodes] [dict get $probe cell]"
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

proc char::deck {corner cells probes pdk} {
    variable transitions
    variable loads
    variable start
    set vdd [dict get $corner vdd]
    set mid [expr {$vdd / 2.0}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    lassign [static $cells $probes] static probes

    set lines [header "zh33 characterisation" $corner $probes $pdk]
    set first [timing [lindex $transitions 0] [lindex $loads 0]]
    lappend lines ".param ramp=[dict get $first ramp] cload=[lindex $loads 0]p"
    lappend lines "vhi hi 0 {vdd}"

    # two instances a probe: 1 with the input rising, 2 falling
    set saved {}
    foreach probe $probes {
        set id [dict get $probe id]
        foreach edge {1 2} wave [list "0 $start 0 {$start+ramp} {vdd}" "{vdd} $start {vdd} {$start+ramp} 0"] {
            set tag [tag $probe $edge]
            set nodes [lmap port [dict get $probe ports] {node $probe $edge $port}]
            lappend lines "" "vp$tag p$tag 0 {vdd}" "va$tag i$tag 0 pwl(0 $wave)"
            lappend lines "x$tag [join $nodes] [dict get $probe cell]"
            lappend saved v(i$tag) i(vp$tag) i(va$tag)
            foreach output [dict keys [dict get $cells [dict get $probe cell] outputs]] {
                lappend lines "cl${tag}_$output o${tag}_$output 0 {cload}"
                lappend saved v(o${tag}_$output)
            }
        }
    }

    # the grid, keeping only the vectors that are measured
    lappend lines "" ".control"
    set rows 0
    if {[llength $probes]} {
        set rows [llength $transitions]
        lappend lines "save [join $saved]"
    }
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set load [lindex $loads $j]
            set times [timing [lindex $transitions $i] $load]
            dict with times {}
            lappend lines "alterparam ramp=$ramp" "alterparam cload=${load}p"
            lappend lines "reset" "tran 1e-12 $end 0 $step"
            set names {}
            foreach probe $probes {
                set id [dict get $probe id]
                set cell [dict get $cells [dict get $probe cell]]
                foreach edge {1 2} input {rise fall} {
                    set tag [tag $probe $edge]
                    lappend lines "meas tran p${id}_e$edge integ i(vp$tag) from=$start to=$stop"
                    lappend lines "meas tran p${id}_q$edge integ i(va$tag) from=$start to=[charge_end $cell $ramp $stop]"
                    foreach output [dict keys [dict get $cell outputs]] {
                        lappend lines "meas tran p${id}_v${edge}_$output find v(o${tag}_$output) at=$stop"
                    }
                    if {[dict get $probe kind] eq "arc"} {
                        set out o${tag}_[dict get $probe output]
                        set positive [expr {[dict get $probe sense] eq "positive_unate"}]
                        set moves [expr {($input eq "rise") == $positive ? "rise" : "fall"}]
                        lappend lines "meas tran p${id}_d$edge trig v(i$tag) val=$mid $input=1 targ v($out) val=$mid $moves=1"
                        if {$moves eq "rise"} {
                            lappend lines "meas tran p${id}_s$edge trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
                        } else {
                            lappend lines "meas tran p${id}_s$edge trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"
                        }
                    }
                }
                lappend names {*}[expected $probe $cells]
            }
            foreach name $names {
                lappend lines "echo zh33 $i $j $name \$&$name"
            }
            lappend lines "destroy all"
        }
    }

    # leakage and tie levels at the operating point
    if {[llength $static]} {
        lappend lines "source static.sp" "op"
        foreach probe $static {
            set id [dict get $probe id]
            lappend lines "let leak$id = -i(vp$id)" "echo zh33 leak $id \$&leak$id"
            set entry [dict get $cells [dict get $probe cell]]
            if {![constant $entry]} {
                continue
            }
            foreach output [dict keys [dict get $entry outputs]] {
                lappend lines "let level${id}_$output = v(o${id}_$output)" "echo zh33 level $id $output \$&level${id}_$output"
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# one ngspice session in its own folder

proc char::simulate {corner cells probes folder pdk} {
    file mkdir $folder
    set deck [file join $folder char.sp]
    set log [file join $folder ngspice.log]
    set channel [open $deck w]
    puts -nonewline $channel [deck $corner $cells $probes $pdk]
    close $channel
    set static [static_deck $corner $cells $probes $pdk]
    if {$static ne ""} {
        set channel [open [file join $folder static.sp] w]
        puts -nonewline $channel $static
        close $channel
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel

    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    set here [pwd]
    cd $folder
    # notes such as gmin stepping go to stderr unbuffered, and in one file they split result lines
    set failed [catch {exec ngspice -b char.sp > ngspice.log 2> ngspice.err}]
    cd $here
    if {$failed} {
        error "ngspice stopped with an error at [dict get $corner name], see $log"
    }
    return $log
}

# figures from the ngspice output; anything odd stops the run

proc char::read_results {log probes cells {errors ""}} {
    variable transitions
    variable loads
    if {$errors ne ""} {
        set number 0
        foreach line [read_lines $errors "error file"] {
            incr number
            if {[regexp -nocase {failed} $line] || [regexp {^\s*Error} $line]} {
                error "$errors:$number: ngspice reports: [string trim $line]"
            }
        }
    }
    set lines [read_lines $log "result file"]

    set results {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp -nocase {failed} $line] || [regexp {^\s*Error} $line]} {
            error "$log:$number: ngspice reports: [string trim $line]"
        }
        if {![string match zh33* $line]} {
            continue
        }
        if {[regexp {^zh33 leak (\d+) (\S+)$} $line -> id value]} {
            set key [list leak $id]
        } elseif {[regexp {^zh33 level (\d+) (\w+) (\S+)$} $line -> id output value]} {
            set key [list level $id $output]
        } elseif {[regexp {^zh33 (\d+) (\d+) (p\d+_\w+) (\S+)$} $line -> i j name value]} {
            set key [list $i $j $name]
        } else {
            error "$log:$number: garbled result line '$line'"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$log:$number: garbled value in '$line'"
        }
        if {[dict exists $results $key]} {
            error "$log:$number: result $key given twice"
        }
        dict set results $key $value
    }
    if {[dict size $results] == 0} {
        error "$log holds no results"
    }

    foreach probe $probes {
        if {[dict get $probe kind] eq "leak"} {
            set keys [list [list leak [dict get $probe id]]]
            set entry [dict get $cells [dict get $probe cell]]
            if {[constant $entry]} {
                foreach output [dict keys [dict get $entry outputs]] {
                    lappend keys [list level [dict get $probe id] $output]
                }
            }
        } else {
            set keys {}
            foreach name [expected $probe $cells] {
                for {set i 0} {$i < [llength $transitions]} {incr i} {
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        lappend keys [list $i $j $name]
                    }
                }
            }
        }
        foreach key $keys {
            if {![dict exists $results $key]} {
                error "$log: no result for $key"
            }
        }
    }
    return $results
}
