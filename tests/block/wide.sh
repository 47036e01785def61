#!/bin/sh
# the 16-bit comparator built afresh one step at a time (mapping, invariants, flow or gds), against the committed files
. tests/lib.sh

# the netlist in Icarus Verilog against A > B, A == B and A < B
simulated() {  # netlist
    iverilog -g2012 -o "$scratch/bench.vvp" tests/cases/comparator_wide_bench.v "$1" cells/*/*.v &&
        vvp -n "$scratch/bench.vvp" > "$scratch/bench.txt" 2>&1
    rc=$?
    cat "$scratch/bench.txt"
    [ "$rc" -eq 0 ] && grep -Eq '^[0-9]+ vectors, 0 wrong$' "$scratch/bench.txt"
}

case "${1:-}" in
    mapping)
        rm -f build/block/comparator_wide.v
        expect_pass "make build/block/comparator_wide.v" make -s build/block/comparator_wide.v
        expect_pass "block/netlist/comparator_wide.v as built" \
            diff block/netlist/comparator_wide.v build/block/comparator_wide.v
        expect_pass "the mapped netlist compares words" simulated build/block/comparator_wide.v
        sed 's/\.A(core_gt\[3\])/.A(core_lt[3])/' build/block/comparator_wide.v > "$scratch/swapped.v"
        expect_fail "a netlist whose GT buffer takes LT" "wrong: A" simulated "$scratch/swapped.v"
        expect_fail "no netlist" "$scratch/none.v" simulated "$scratch/none.v"
        ;;
    invariants)
        rm -f build/block/comparator_wide_reinforced.v build/block/comparator_wide_invariants.txt
        expect_pass "make netlist-wide" make -s netlist-wide
        for file in comparator_wide_reinforced.v comparator_wide_invariants.txt; do
            expect_pass "block/netlist/$file as built" diff "block/netlist/$file" "build/block/$file"
        done
        expect_pass "the reinforced netlist compares words" simulated build/block/comparator_wide_reinforced.v
        ;;
    flow)
        rm -f build/block/comparator_wide.def
        expect_pass "make build/block/comparator_wide.def" make -s build/block/comparator_wide.def
        cp doc/block.rst "$scratch/block.rst"
        expect_pass "fresh figures written into a copy of doc/block.rst" \
            tclsh block/into_doc.tcl build/block/comparator_wide_flow.rst "$scratch/block.rst" "wide flow figures"
        expect_pass "doc/block.rst wide figures as built" diff doc/block.rst "$scratch/block.rst"
        expect_pass "flow run again" make -s block-wide-again
        expect_pass "the same DEF from the same inputs" \
            cmp build/block/comparator_wide.def build/block/again_wide/comparator_wide.def
        ;;
    gds)
        rm -f build/block/comparator_wide.gds
        expect_pass "make block-wide" make -s block-wide
        expect_pass "its GDS written" test -s build/block/comparator_wide.gds
        expect_pass "no hvntm in its top cell, and its p-taps clear" \
            klayout -b -r block/hvntm.py -rd gds=build/block/comparator_wide.gds
        ;;
    *)
        echo "usage: sh tests/block/wide.sh mapping|invariants|flow|gds"
        failed=1
        ;;
esac
summary
