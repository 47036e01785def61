# arcs, side states and leakage states that the characteriser plans, without a simulation
source char/library.tcl

set passed 0
set failed 0

proc same {name got want} {
    global passed failed
    if {$got eq $want} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name: got '$got', want '$want'"
    }
}

proc refused {name message script} {
    global passed failed
    if {![catch {uplevel 1 $script} got]} {
        incr failed
        puts "FAIL $name: no error"
    } elseif {![string match *$message* $got]} {
        incr failed
        puts "FAIL $name: error '$got' without '$message'"
    } else {
        incr passed
        puts "ok   $name"
    }
}

set cells [char::load_table tests/cases/char_table_two_input.tcl]

set arcs [char::arcs [dict get $cells test_nand2]]
same "nand2 has an arc from each input" [lmap arc $arcs {dict get $arc pin}] {A B}
same "nand2 arcs are negative unate" [lsort -unique [lmap arc $arcs {dict get $arc sense}]] negative_unate
same "nand2 arc from A holds B high" [dict get [lindex $arcs 0] sides] {{B 1}}

set entry [dict get $cells test_rnand2]
set arcs [char::arcs $entry]
same "reinforced nand2 has no CTRL arc" [lmap arc $arcs {dict get $arc pin}] {A B}
same "reinforced nand2 arc from A holds B and CTRL high" [dict get [lindex $arcs 0] sides] {{B 1 CTRL 1}}
same "CTRL toggles where Y stays high" [char::quiet_state $entry CTRL] {A 0 B 0}
set legal [lmap state [char::states {A B CTRL}] {expr {[char::legal $entry $state] ? [char::when $state] : [continue]}}]
same "seven legal leakage states" [llength $legal] 7
same "the illegal state is A & B & !CTRL" [expr {"A&B&!CTRL" in $legal}] 0

# the library's own table
set library [char::load_table char/cells.tcl]
set entry [dict get $library zh33_schmitt_nand2_1]
set arcs [char::arcs $entry]
same "schmitt nand2 has an arc from each input" [lmap arc $arcs {dict get $arc pin}] {A B}
same "schmitt nand2 arcs are negative unate" [lsort -unique [lmap arc $arcs {dict get $arc sense}]] negative_unate
same "schmitt nand2 arcs hold the other input high" [lmap arc $arcs {dict get $arc sides}] {{{B 1}} {{A 1}}}
same "schmitt nand2 leaks in four states" [llength [lmap state [char::states {A B}] {expr {[char::legal $entry $state] ? 1 : [continue]}}]] 4
set arcs [char::arcs [dict get $library zh33_schmitt_inv_1]]
same "schmitt inverter has one negative unate arc" [lmap arc $arcs {list [dict get $arc pin] [dict get $arc sense]}] {{A negative_unate}}

set entry [dict get $library zh33_tiehi_1]
same "tie cell has no arc" [char::arcs $entry] {}
same "tie cell leaks in one state with no pin set" [char::states [dict get $entry inputs]] {{}}

# tie cells and leakage states sit in the static circuit, and leave the main circuit as it was
source char/deck.tcl
set corner {name tt_025C_3v30 process tt vdd 3.3 temp 25}
set inverter [char::load_table tests/cases/char_table.tcl]
set alone [char::deck $corner $inverter [char::plan $inverter cells] /pdk]
set both [dict merge $inverter [char::load_table tests/cases/char_table_tie.tcl]]
set probes [char::plan $both cells]
set together [char::deck $corner $both $probes /pdk]
set main [string range $together 0 [string first "source static.sp" $together]-1]
same "main circuit unchanged by tie cells" $main [string range $alone 0 [string first "source static.sp" $alone]-1]
same "main circuit holds two edge instances of the one arc probe" [regexp -all -line {^x\S+ } $main] 2
set static [char::static_deck $corner $both $probes /pdk]
same "leakage states and tie cells in the static circuit" [regexp -all -line {^x\d+ .* zh33_(inv_1|tiehi_1|tielo_1)$} $static] 4
same "static circuit solved at its operating point" [regexp -all -line {^(tran|op)$} [string range $together [string first "source static.sp" $together] end]] 1
same "only measured vectors saved" [regexp -line -inline {^save .*$} $together] {{save v(i1_1) i(vp1_1) i(va1_1) v(o1_1_Y) v(i1_2) i(vp1_2) i(va1_2) v(o1_2_Y)}}

refused "a non-unate arc is refused" "is not unate" {char::arcs [dict get $cells test_xor2]}
refused "an unknown pin in a function is refused" "unknown pin" {char::evaluate "A & C" {A 1 B 0}}
refused "a garbled function is refused" "unreadable" {char::evaluate "A # B" {A 1 B 0}}
refused "a table key the characteriser lacks is refused" "unknown key" {
    char::cell test_bad {area 1 inputs {A} outputs {Y "!A"} drive 2}
}

refused "a charge other than half or whole is refused" "charge must be half or whole" {
    char::cell test_charge {area 1 inputs {A} outputs {Y "!A"} charge most}
}
same "charge is half unless the table says otherwise" [dict get $inverter zh33_inv_1 charge] half
same "the Schmitt cells of the library take the whole swing" \
    [lmap cell {zh33_inv_1 zh33_schmitt_inv_1 zh33_schmitt_nand2_1 zh33_nand2_1} {dict get $library $cell charge}] {half whole whole half}

# the input's charge runs to the ramp's midpoint, or to the window's end for a whole-swing cell
set times [char::timing 0.08 0.002]
set half [expr {$char::start + [dict get $times ramp] / 2}]
same "half-swing charge ends at the input's midpoint" \
    [regexp -line -inline {^meas tran p1_q1 integ i\(va1_1\) from=\S+ to=\S+$} $alone] \
    [list "meas tran p1_q1 integ i(va1_1) from=$char::start to=$half"]
set whole [dict replace $inverter zh33_inv_1 [dict replace [dict get $inverter zh33_inv_1] charge whole]]
same "whole-swing charge ends with the window" \
    [regexp -line -inline {^meas tran p1_q1 integ i\(va1_1\) from=\S+ to=\S+$} [char::deck $corner $whole [char::plan $whole cells] /pdk]] \
    [list "meas tran p1_q1 integ i(va1_1) from=$char::start to=[dict get $times stop]"]

refused "a tie cell's output that names a pin is refused" "must be" {
    char::cell test_tie {area 1 inputs {} outputs {HI "A"}}
}
refused "an output naming a pin the cell lacks is refused" "unknown pin" {
    char::cell test_buf {area 1 inputs {A} outputs {X "B"}}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
