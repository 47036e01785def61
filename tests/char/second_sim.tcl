set root [file normalize [file join [file dirname [info script]] .. ..]]
set scratch [lindex $argv 0]
set netlist [file join $root cells zh33_inv_1 zh33_inv_1.spice]
set transition 0.25
set load 0.015
set vdd 3.3

# characteriser, started first and read last
set char [open "|tclsh [file join $root char char.tcl] --corner tt_025C_3v30 --netlists [file join $root cells] \
    --table [file join $root tests cases char_table.tcl] --limits [file join $root signoff zh33.limits.toml] \
    --work [file join $scratch work] --out [file join $scratch lib] 2>@1"]

# second deck
set folder [file join $scratch second]
file mkdir $folder
set channel [open $netlist]
regexp -line {^\.subckt\s+zh33_inv_1\s+(.*)$} [read $channel] -> ports
close $channel
set nodes [string map {VPWR vdd VPB vdd VGND 0 VNB 0 A in Y out} $ports]
set ramp [expr {$transition / 0.6}]
set channel [open [file join $folder second.sp] w]
puts $channel "* second simulation of zh33_inv_1
.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $netlist
.temp 25
.option seed=1
vdd vdd 0 $vdd
vin in 0 pwl(0 $vdd 0.5n $vdd [expr {0.5 + $ramp}]n 0 3n 0 [expr {3 + $ramp}]n $vdd)
xdut $nodes zh33_inv_1
cload out 0 [expr {$load * 1000}]f
.control
tran 0.5p 5.5n 0 0.5p
wrdata wave.txt v(in) v(out)
.endc
.end"
close $channel
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $channel
set env(SPICE_USERINIT_DIR) $folder
cd $folder
if {[catch {exec ngspice -b second.sp > second.log 2>@1}] || ![file exists wave.txt]} {
    puts "FAIL second simulation did not run, see $folder/second.log"
    exit 1
}

# half-swing crossings, linear between samples
proc crossing {times values after direction} {
    set level [expr {$::vdd / 2}]
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t0 [lindex $times $k-1]
        set t1 [lindex $times $k]
        set v0 [lindex $values $k-1]
        set v1 [lindex $values $k]
        if {$t0 < $after} {
            continue
        }
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level) ||
            ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    puts "FAIL no $direction crossing after $after in the second simulation"
    exit 1
}
set times {}
set input {}
set output {}
set channel [open wave.txt]
foreach line [split [read $channel] \n] {
    if {[llength $line] == 4} {
        lappend times [lindex $line 0]
        lappend input [lindex $line 1]
        lappend output [lindex $line 3]
    }
}
close $channel
set second(rise) [expr {[crossing $times $output 0.5e-9 rise] - [crossing $times $input 0.5e-9 fall]}]
set second(fall) [expr {[crossing $times $output 3e-9 fall] - [crossing $times $input 3e-9 rise]}]

# characteriser's table at the same point
set text [read $char]
if {[catch {close $char}]} {
    puts "FAIL characteriser stopped: $text"
    exit 1
}
set channel [open [file join $scratch lib zh33__tt_025C_3v30.lib]]
set liberty [read $channel]
close $channel
set status 0
foreach direction {rise fall} {
    set start [string first "cell_$direction (" $liberty]
    if {$start < 0 || ![regexp {index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^;]*)\);} \
            [string range $liberty $start end] -> index_1 index_2 values]} {
        puts "FAIL no cell_$direction table"
        exit 1
    }
    set rows [regexp -all -inline {"[^"]*"} $values]
    set index_1 [lmap value [split $index_1 ,] {string trim $value}]
    set index_2 [lmap value [split $index_2 ,] {string trim $value}]
    set i [lsearch -real $index_1 $transition]
    set j [lsearch -real $index_2 $load]
    if {$i < 0 || $j < 0 || [llength $rows] != [llength $index_1]} {
        puts "FAIL cell_$direction has no point at $transition ns, $load pF"
        exit 1
    }
    set table [expr {[lindex [split [string trim [lindex $rows $i] \"] ,] $j] * 1e-9}]
    set error [expr {abs($table - $second($direction)) / $second($direction)}]
    set line [format "cell_%s at %s ns, %s pF: characteriser %.2f ps, second simulation %.2f ps, %.2f%%" \
        $direction $transition $load [expr {$table * 1e12}] [expr {$second($direction) * 1e12}] [expr {$error * 100}]]
    if {$error <= 0.03} {
        puts "ok   $line"
    } else {
        puts "FAIL $line, more than 3%"
        set status 1
    }
}
exit $status
