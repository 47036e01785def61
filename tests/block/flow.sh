#!/bin/sh
# block flow and GDS script refuse broken inputs
. tests/lib.sh

flow() {  # netlist top
    env BLOCK_NETLIST="$1" BLOCK_TOP="$2" BLOCK_OUT="$scratch/flow" openroad -exit -no_init block/flow/flow.tcl
}
expect_fail "netlist with a cell that has no LEF" "no LEF for cell zh33_nokit_1" \
    flow tests/cases/block_nokit.v block_nokit
expect_fail "netlist missing" "cannot read netlist" flow "$scratch/none.v" comparator
expect_fail "netlist with nets y and Y" "nets .* differ in case alone" flow tests/cases/block_case.v block_case
sed 's/wire y;/wire y_mid;/; s/\.Y(y)/.Y(y_mid)/; s/\.A(y)/.A(y_mid)/' tests/cases/block_case.v > "$scratch/block_cased.v"
flow "$scratch/block_cased.v" block_case > "$scratch/cased.txt" 2>&1
# a netlist of two cells stops later at the straps, but only after tapcell has run
expect_pass "the same netlist with the inner net renamed passes the check" sh -c \
    "grep -q 'TAP-0005' $scratch/cased.txt && ! grep -q 'differ in case alone' $scratch/cased.txt"
expect_pass "no DEF left by a refused netlist" test ! -e "$scratch/flow/block_nokit.def"

# utilisation and router threads from the environment, refused before any tool step
flow_with() {  # variable value netlist top
    env "$1=$2" BLOCK_NETLIST="$3" BLOCK_TOP="$4" BLOCK_OUT="$scratch/flow" openroad -exit -no_init block/flow/flow.tcl
}
reaches_taps() {  # variable value
    flow_with "$1" "$2" "$scratch/block_cased.v" block_case > "$scratch/env.txt" 2>&1
    grep -q 'TAP-0005' "$scratch/env.txt"
}
expect_pass "utilisation 0.9 accepted" reaches_taps BLOCK_UTILISATION 0.9
expect_fail "utilisation 0.91" "BLOCK_UTILISATION must lie above 0 and at most 0.9, not 0.91" \
    flow_with BLOCK_UTILISATION 0.91 tests/cases/block_case.v block_case
expect_fail "utilisation 0" "not 0$" flow_with BLOCK_UTILISATION 0 tests/cases/block_case.v block_case
expect_fail "utilisation garbled" "not half" flow_with BLOCK_UTILISATION half tests/cases/block_case.v block_case
expect_pass "one router thread accepted" reaches_taps BLOCK_THREADS 1
expect_fail "no router thread" "BLOCK_THREADS must be a whole number of 1 or more, not 0" \
    flow_with BLOCK_THREADS 0 tests/cases/block_case.v block_case
expect_fail "router threads garbled" "not 2.5" flow_with BLOCK_THREADS 2.5 tests/cases/block_case.v block_case

gds() {  # def
    env BLOCK_DEF="$1" BLOCK_GDS="$scratch/block.gds" \
        magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" block/gds.tcl
}
expect_pass "one row of a tap and fill" gds tests/cases/block_row.def
expect_pass "its GDS written" test -s "$scratch/block.gds"

expect_fail "garbled DEF" "END COMPO inside COMPONENTS" gds tests/cases/block_garbled.def
expect_pass "no GDS left by a refused DEF" test ! -e "$scratch/block.gds"
expect_fail "DEF missing" "cannot read DEF" gds "$scratch/none.def"

sed 's/^    - fill_1 zh33_fill_1 /    - fill_1 zh33_nokit_1 /' tests/cases/block_row.def > "$scratch/nokit.def"
expect_fail "DEF naming a cell with no layout" "no layout cells/zh33_nokit_1/zh33_nokit_1.mag" gds "$scratch/nokit.def"

grep -v '^    - fill_1 ' tests/cases/block_row.def > "$scratch/short.def"
expect_fail "DEF with fewer components than it declares" "declares 3 COMPONENTS but holds 2" gds "$scratch/short.def"

sed '/^END DESIGN/d' tests/cases/block_row.def > "$scratch/unended.def"
expect_fail "DEF cut before its end" "has no END DESIGN" gds "$scratch/unended.def"

sed '/^DESIGN /d' tests/cases/block_row.def > "$scratch/unnamed.def"
expect_fail "DEF with no DESIGN line" "names no DESIGN" gds "$scratch/unnamed.def"

sed '/^END COMPONENTS/d' tests/cases/block_row.def > "$scratch/unclosed.def"
expect_fail "DEF whose components run into its pins" "PINS starts inside COMPONENTS" gds "$scratch/unclosed.def"

# the figures written into the block document
printf 'figures\n' > "$scratch/figures.rst"
printf 'title\n\n.. flow figures begin\n\nold\n\n.. flow figures end\n\ntail\n' > "$scratch/doc.rst"
printf 'title\n\n.. flow figures begin\n\nfigures\n\n.. flow figures end\n\ntail\n' > "$scratch/expected.rst"
expect_pass "figures between the markers" tclsh block/into_doc.tcl "$scratch/figures.rst" "$scratch/doc.rst"
expect_pass "only the marked part changed" cmp "$scratch/doc.rst" "$scratch/expected.rst"
grep -v 'flow figures end' "$scratch/expected.rst" > "$scratch/no_end.rst"
expect_fail "document without its end marker" "needs exactly one pair" \
    tclsh block/into_doc.tcl "$scratch/figures.rst" "$scratch/no_end.rst"
cat "$scratch/expected.rst" "$scratch/expected.rst" > "$scratch/twice.rst"
expect_fail "document with the markers twice" "needs exactly one pair" \
    tclsh block/into_doc.tcl "$scratch/figures.rst" "$scratch/twice.rst"
: > "$scratch/empty.rst"
expect_fail "empty figures" "is empty" tclsh block/into_doc.tcl "$scratch/empty.rst" "$scratch/doc.rst"
expect_fail "figures missing" "cannot read" tclsh block/into_doc.tcl "$scratch/none.rst" "$scratch/doc.rst"

# a second pair of markers, named, as for the wide block
printf 'title\n\n.. flow figures begin\n\nold\n\n.. flow figures end\n\n.. wide flow figures begin\n\nold\n\n.. wide flow figures end\n' > "$scratch/two.rst"
printf 'title\n\n.. flow figures begin\n\nold\n\n.. flow figures end\n\n.. wide flow figures begin\n\nfigures\n\n.. wide flow figures end\n' > "$scratch/two_expected.rst"
expect_pass "figures between the named markers" \
    tclsh block/into_doc.tcl "$scratch/figures.rst" "$scratch/two.rst" "wide flow figures"
expect_pass "only the named pair changed" cmp "$scratch/two.rst" "$scratch/two_expected.rst"
expect_fail "named markers absent" "needs exactly one pair of marker lines '.. wide flow figures begin'" \
    tclsh block/into_doc.tcl "$scratch/figures.rst" "$scratch/doc.rst" "wide flow figures"
expect_fail "four arguments" "usage" \
    tclsh block/into_doc.tcl "$scratch/figures.rst" "$scratch/doc.rst" "wide flow figures" extra

summary
