source [file join [file dirname [info script]] .. .. char library.tcl]

foreach corner [char::read_corners [lindex $argv 0]] {
    puts [join [lmap key {name process vdd temp} {dict get $corner $key}]]
}
