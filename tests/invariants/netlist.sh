#!/bin/sh
# the comparator mapped and reinforced afresh, against the committed netlists, report and table
. tests/lib.sh

rm -rf build/block
expect_pass "make netlist" make -s netlist
for file in comparator.v comparator_reinforced.v comparator_invariants.txt; do
    expect_pass "block/netlist/$file as built" diff "block/netlist/$file" "build/block/$file"
done
expect_pass "doc/invariants.rst table as built" diff doc/invariants.rst build/block/invariants.rst
summary
