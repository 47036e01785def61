# tclsh block/into_doc.tcl FIGURES DOC [MARKER]: puts the flow's figures between the marker lines of DOC
set program into_doc
source block/common.tcl

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: tclsh block/into_doc.tcl FIGURES DOC \[MARKER\]"
}
lassign $argv figures doc marker
if {$marker eq ""} {
    set marker "flow figures"
}
set begin ".. $marker begin"
set end ".. $marker end"
set table [string trimright [slurp $figures figures] \n]
if {$table eq ""} {
    fail "$figures is empty"
}
set lines [split [slurp $doc document] \n]
set first [lsearch -exact -all $lines $begin]
set last [lsearch -exact -all $lines $end]
if {[llength $first] != 1 || [llength $last] != 1 || $first > $last} {
    fail "$doc needs exactly one pair of marker lines '$begin' and '$end'"
}
set lines [concat [lrange $lines 0 $first] [list ""] [split $table \n] [list ""] [lrange $lines $last end]]
set handle [open $doc w]
puts -nonewline $handle [join $lines \n]
close $handle
puts "into_doc: figures written into $doc"
