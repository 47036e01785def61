#!/bin/sh
# site LEF against the rule table
. tests/lib.sh

expect_pass "committed site LEF agrees with the rule table" tclsh tech/site_lef.tcl --check lef/zh33_site.lef

grep -v 'LIBRARY zh33_nwell_edge ' lef/zh33_site.lef > "$scratch/missing.lef"
expect_fail "a property missing from the LEF" "has no property zh33_nwell_edge" \
    tclsh tech/site_lef.tcl --check "$scratch/missing.lef"

sed 's/^  LIBRARY zh33_implant_edge REAL 1.45 ;/  LIBRARY zh33_implant_edge REAL 1.455 ;/' lef/zh33_site.lef > "$scratch/moved.lef"
expect_fail "a property 5 nm off the table" "zh33_implant_edge is 1.455" \
    tclsh tech/site_lef.tcl --check "$scratch/moved.lef"

sed 's/^  LIBRARY zh33_track_met1 STRING "0.185 0.37" ;/  LIBRARY zh33_track_met1 STRING "0.37 0.185" ;/' lef/zh33_site.lef > "$scratch/swapped.lef"
expect_fail "offset and pitch swapped in a track" "zh33_track_met1 is '0.37 0.185'" \
    tclsh tech/site_lef.tcl --check "$scratch/swapped.lef"

sed 's/SIZE 0.480 BY 4.070/SIZE 0.460 BY 4.070/' lef/zh33_site.lef > "$scratch/size.lef"
expect_fail "site narrower than the table" "site size" tclsh tech/site_lef.tcl --check "$scratch/size.lef"

sed 's/^END PROPERTYDEFINITIONS/  LIBRARY zh33_cell_margin REAL 0.1 ;\nEND PROPERTYDEFINITIONS/' lef/zh33_site.lef > "$scratch/extra.lef"
expect_fail "a property the table lacks" "which the rule table lacks" tclsh tech/site_lef.tcl --check "$scratch/extra.lef"

expect_fail "LEF file missing" "cannot read" tclsh tech/site_lef.tcl --check "$scratch/none.lef"

# broken copies of the rule table, each with one change
broken() {  # name sed-script
    sed "$2" tech/rules.tcl > "$scratch/$1.tcl"
    cmp -s tech/rules.tcl "$scratch/$1.tcl" && echo "site_lef.sh: the $1 copy is unchanged" >&2
}
broken missing_entry '/^set zh33(hvntm_top)/d'
broken garbled 's/^set zh33(nwell_edge) 1.45$/set zh33(nwell_edge 1.45 {/'
broken not_number 's/^set zh33(nwell_edge) 1.45$/set zh33(nwell_edge) 1.45um/'
broken bad_track 's/^set zh33(track_met1) {0.185 0.37}$/set zh33(track_met1) 0.37/'
broken unknown_entry 's/^set zh33(hvntm_top) 1.45$/set zh33(hvntm_top) 1.45\nset zh33(hvntm_bottom) 0/'

expect_fail "rule table with an entry missing" "hvntm_top is missing" \
    tclsh tech/site_lef.tcl --rules "$scratch/missing_entry.tcl" "$scratch/out.lef"
expect_fail "garbled rule table" "garbled.tcl" \
    tclsh tech/site_lef.tcl --rules "$scratch/garbled.tcl" "$scratch/out.lef"
expect_fail "rule with a unit glued on" "is not a number" \
    tclsh tech/site_lef.tcl --rules "$scratch/not_number.tcl" "$scratch/out.lef"
expect_fail "track without its offset" "is not an offset and a pitch" \
    tclsh tech/site_lef.tcl --rules "$scratch/bad_track.tcl" "$scratch/out.lef"
expect_fail "entry the LEF writer does not know" "unknown entry hvntm_bottom" \
    tclsh tech/site_lef.tcl --rules "$scratch/unknown_entry.tcl" "$scratch/out.lef"
expect_fail "rule table missing" "cannot read" \
    tclsh tech/site_lef.tcl --rules "$scratch/none.tcl" "$scratch/out.lef"
expect_pass "no LEF left by a failed write" test ! -e "$scratch/out.lef"

tclsh tech/site_lef.tcl "$scratch/fresh.lef"
expect_pass "written LEF equals the committed one" cmp "$scratch/fresh.lef" lef/zh33_site.lef

openroad_read() {
    out=$(openroad -no_init -exit tests/tech/openroad_read.tcl 2>&1)
    rc=$?
    printf '%s\n' "$out"
    [ "$rc" -eq 0 ] && ! printf '%s\n' "$out" | grep -q -E 'ERROR|WARNING|discarded'
}
expect_pass "OpenROAD reads the site and cell LEFs without a warning" openroad_read

summary
