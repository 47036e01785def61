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

# windows of a grid point, in seconds. each half allows two ramps and 100 kohm
# into the load, and an output that has not settled by its end stops the run.
# a step of 1/400 of the half kept delays within 0.2% of a step 20 times finer.

proc char::timing {transition load} {
    variable start
    set ramp [expr {$transition * 1e-9 / 0.6}]
    set half [expr {2 * $ramp + 1e-9 + $load * 1e-12 * 1e5}]
    return [dict create ramp $ramp half $half \
        first $start middle [expr {$start + $half}] stop [expr {$start + 2 * $half}] \
        end [expr {$start + 2.02 * $half}] \
        step [expr {$half / 400}]]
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

proc char::node {probe port} {
    variable rails
    set id [dict get $probe id]
    switch -- $port {
        VPWR - VPB { return p$id }
        VGND - VNB { return 0 }
    }
    if {$port eq [dict get $probe pin]} {
        return i$id
    }
    if {[dict exists $probe state $port]} {
        return [expr {[dict get $probe state $port] ? "hi" : "0"}]
    }
    return o${id}_$port
}

proc char::deck {corner cells probes pdk} {
    variable transitions
    variable loads
    variable start
    set vdd [dict get $corner vdd]
    set mid [expr {$vdd / 2.0}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]

    set lines {}
    lappend lines "* zh33 characterisation at [dict get $corner name]"
    lappend lines ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=$vdd"
    lappend lines ".option seed=1"
    foreach netlist [lsort -unique [lmap probe $probes {dict get $probe netlist}]] {
        lappend lines ".include $netlist"
    }
    set first [timing [lindex $transitions 0] [lindex $loads 0]]
    lappend lines ".param ramp=[dict get $first ramp] half=[dict get $first half] cload=[lindex $loads 0]p"
    lappend lines "vhi hi 0 {vdd}"

    # instances
    foreach probe $probes {
        set id [dict get $probe id]
        lappend lines "" "vp$id p$id 0 {vdd}"
        if {[dict get $probe kind] ne "leak"} {
            lappend lines "va$id i$id 0 pwl(0 0 $start 0 {$start+ramp} {vdd} {$start+half} {vdd} {$start+half+ramp} 0)"
        }
        set nodes [lmap port [dict get $probe ports] {node $probe $port}]
        lappend lines "x$id [join $nodes] [dict get $probe cell]"
        if {[dict get $probe kind] ne "leak"} {
            foreach output [dict keys [dict get $cells [dict get $probe cell] outputs]] {
                lappend lines "cl${id}_$output o${id}_$output 0 {cload}"
            }
        }
    }

    # leakage, then the grid
    lappend lines "" ".control" "op"
    foreach probe $probes {
        if {[dict get $probe kind] eq "leak"} {
            set id [dict get $probe id]
            lappend lines "let leak$id = -i(vp$id)" "echo zh33 leak $id \$&leak$id"
        }
    }
    for {set i 0} {$i < [llength $transitions]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set load [lindex $loads $j]
            set times [timing [lindex $transitions $i] $load]
            dict with times {}
            lappend lines "alterparam ramp=$ramp" "alterparam half=$half" "alterparam cload=${load}p"
            lappend lines "reset" "tran 1e-12 $end 0 $step"
            set names {}
            foreach probe $probes {
                if {[dict get $probe kind] eq "leak"} {
                    continue
                }
                set id [dict get $probe id]
                set cell [dict get $cells [dict get $probe cell]]
                foreach edge {1 2} from [list $first $middle] to [list $middle $stop] input {rise fall} {
                    lappend lines "meas tran p${id}_e$edge integ i(vp$id) from=$from to=$to"
                    lappend lines "meas tran p${id}_q$edge integ i(va$id) from=$from to=$to"
                    foreach output [dict keys [dict get $cell outputs]] {
                        lappend lines "meas tran p${id}_v${edge}_$output find v(o${id}_$output) at=$to"
                    }
                    if {[dict get $probe kind] eq "arc"} {
                        set out o${id}_[dict get $probe output]
                        set positive [expr {[dict get $probe sense] eq "positive_unate"}]
                        set moves [expr {($input eq "rise") == $positive ? "rise" : "fall"}]
                        lappend lines "meas tran p${id}_d$edge trig v(i$id) val=$mid td=$from $input=1 targ v($out) val=$mid td=$from $moves=1"
                        if {$moves eq "rise"} {
                            lappend lines "meas tran p${id}_s$edge trig v($out) val=$low td=$from rise=1 targ v($out) val=$high td=$from rise=1"
                        } else {
                            lappend lines "meas tran p${id}_s$edge trig v($out) val=$high td=$from fall=1 targ v($out) val=$low td=$from fall=1"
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
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel

    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b char.sp >& ngspice.log}]
    cd $here
    if {$failed} {
        error "ngspice stopped with an error at [dict get $corner name], see $log"
    }
    return $log
}

# figures from the ngspice output; anything odd stops the run

proc char::read_results {log probes cells} {
    variable transitions
    variable loads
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
