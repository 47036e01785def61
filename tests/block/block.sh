#!/bin/sh
# the comparator placed, routed and streamed afresh, against the committed figures
. tests/lib.sh

expect_pass "make block" make -s block
expect_pass "no hvntm in the comparator's top cell, and its p-taps clear" \
    klayout -b -r block/hvntm.py -rd gds=build/block/comparator.gds
cp doc/block.rst "$scratch/block.rst"
expect_pass "fresh figures written into a copy of doc/block.rst" \
    tclsh block/into_doc.tcl build/block/comparator_flow.rst "$scratch/block.rst"
expect_pass "doc/block.rst figures as built" diff doc/block.rst "$scratch/block.rst"

again() {
    env BLOCK_OUT=build/block/again openroad -exit -no_init block/flow/flow.tcl > build/block/again.log 2>&1
}
expect_pass "flow run again" again
expect_pass "the same DEF from the same inputs" cmp build/block/comparator.def build/block/again/comparator.def

expect_fail "picture of a missing GDS" "cannot read" \
    klayout -zz -r block/png.py -rd gds="$scratch/none.gds" -rd png="$scratch/none.png"
expect_pass "layout picture drawn" \
    klayout -zz -r block/png.py -rd gds=build/block/comparator.gds -rd png=build/block/comparator.png
summary
