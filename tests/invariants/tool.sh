#!/bin/sh
# the invariant tool on the small netlists of tests/cases, and its errors
. tests/lib.sh

cases=tests/cases
report="$scratch/report.txt"

tool() {  # netlist options...
    netlist=$1
    shift
    python3 -m invariants "$cases/invariants_$netlist.v" --plain zh33_schmitt_nand2_1 \
        --liberty tt_025C_3v30=lib/zh33__tt_025C_3v30.lib --liberty ss_125C_3v30=lib/zh33__ss_125C_3v30.lib \
        --work "$scratch/work" --out "$scratch/out.v" --report "$report" "$@"
}

chosen() {  # netlist expected_count options...
    netlist=$1
    expected=$2
    shift 2
    tool "$netlist" "$@" > /dev/null || return 1
    grep -q "^chosen gates ($expected)$" "$report" || { sed -n '/^chosen/,/^$/p' "$report"; return 1; }
}

picks() {  # netlist gate implication options...
    netlist=$1
    gate=$2
    implication=$3
    shift 3
    tool "$netlist" "$@" > /dev/null || return 1
    sed -n '/^chosen/,/^$/p' "$report" | grep -q "^  $gate  *c0y1  *$implication " || { sed -n '/^chosen/,/^$/p' "$report"; return 1; }
}

refuses() {  # netlist pattern options...
    netlist=$1
    pattern=$2
    shift 2
    tool "$netlist" "$@" > /dev/null || return 1
    grep -q -- "$pattern" "$report" || { cat "$report"; return 1; }
}

# the implicant that holds most often wins, whichever name sorts first
expect_pass "score: a & b (6 of 8) over (a & b) | d (3 of 8), named ctrl_a" picks score_ab ny "ctrl_a = 0 => y = 1" --overhead 3 --margin 0
expect_pass "score: the same, named ctrl_b" picks score_ba ny "ctrl_b = 0 => y = 1" --overhead 3 --margin 0

# with room for one gate, the gate with the better implicant goes first, whichever name sorts first
expect_pass "gate order: g_a (12 of 16) before g_b (8 of 16)" picks pair_ab g_a "ab = 0 => y1 = 1" --overhead 3 --margin 0
expect_pass "gate order: g_b (12 of 16) before g_a (8 of 16)" picks pair_ba g_b "ab = 0 => y1 = 1" --overhead 3 --margin 0
expect_pass "overhead 2, one short of a gate: none" chosen pair_ab 0 --overhead 2 --margin 0
expect_pass "overhead 3: one gate" chosen pair_ab 1 --overhead 3 --margin 0
expect_pass "overhead 5, one short of a second gate: one" chosen pair_ab 1 --overhead 5 --margin 0
expect_pass "overhead 6: two gates" chosen pair_ab 2 --overhead 6 --margin 0

# R1: y1 takes CTRL c1, so y2 may not take c2
expect_pass "loop: y1 reinforced under c1" picks loop ny1 "c1 = 0 => y1 = 1" --overhead 30 --margin 0
expect_pass "loop: y2 under c2 refused through CTRL of ny1" refuses loop "^  ny2  *c2 = 0 => y2 = 1  *through CTRL of ny1$" --overhead 30 --margin 0
expect_pass "loop: the refusal is counted" refuses loop "^refused for a loop through CTRL (1)$" --overhead 30 --margin 0
# beside the loop, nq drives c2 under a CTRL outside the cone of y2, and nz has its CTRL in that cone but drives
# o3 alone: neither is named
expect_pass "loop beside nq and nz: nq reinforced under d2" picks loop_beside nq "d2 = 0 => q = 1" --overhead 30 --margin 0
expect_pass "loop beside nq and nz: y2 under c2 refused through CTRL of ny1 alone" \
    refuses loop_beside "^  ny2  *c2 = 0 => y2 = 1  *through CTRL of ny1$" --overhead 30 --margin 0
expect_pass "loop beside nq and nz: nz reinforced under k2" \
    refuses loop_beside "^  nz  *c1y0  *k2 = 1 => o3 = 0 " --overhead 30 --margin 0

# tie cells: a gate they hold constant is listed and not judged, and one with a tied-off input is timed on the other
expect_pass "tied: ng takes ci with its B tied off" picks tied ng "ci = 0 => y2 = 1" --overhead 30 --margin 0.1
expect_pass "tied: nheld listed as held at 1" refuses tied "^gates not judged, their output held constant (1): nheld = 1$" --overhead 30 --margin 0.1

# R7: an enabling edge after the data leaves the gate plain
expect_pass "late enable: nothing chosen" chosen late 0 --overhead 30 --margin 0
expect_pass "late enable: c refused with its lead" refuses late "^  ny  *c = 0 => y = 1  *enable lead -[0-9.]* -[0-9.]* (timing)$" --overhead 30 --margin 0
lead=$(tool early --overhead 30 --margin 0 > /dev/null && awk '$1 == "ny" && $2 == "c0y1" && $3 == "c" { print ($13 < $14 ? $13 : $14) }' "$report")
below=$(python3 -c "print('%.3f' % (float('${lead:-0}') - 0.001))")
above=$(python3 -c "print('%.3f' % (float('${lead:-0}') + 0.001))")
expect_pass "early enable, lead ${lead:-missing} ns, margin $below: c chosen" picks early ny "c = 0 => y = 1" --overhead 30 --margin "$below"
expect_pass "early enable, margin $above: c refused" refuses early "^  ny  *c = 0 => y = 1  *enable lead .* (timing)$" --overhead 30 --margin "$above"

# a draw that misses a = b = c = d = 1 lists a = 1 => y = 1, and z3 refutes it there
expect_pass "draw of 4: a = 1 => y = 1 refuted at 1111" refuses and4 "^  ny  *a = 1 => y = 1  *fails at a=1 b=1 c=1 d=1$" --overhead 30 --margin 0 --vectors 4
expect_pass "every vector: a = 1 => y = 1 is no candidate" refuses and4 "^refuted by z3 (0)$" --overhead 30 --margin 0

# inputs that must stop the tool
printf 'module broken (a, y);\n  input a;\n  output y;\n  zh33_inv_1 g (.A(a), .Y(y));\n' > "$scratch/truncated.v"
printf 'module odd (a, y);\n  input a;\n  output y;\n  nokit_inv_1 g (.A(a), .Y(y));\nendmodule\n' > "$scratch/unknown.v"
printf 'module ring (a, y);\n  input a;\n  output y;\n  wire x;\n  zh33_schmitt_nand2_1 g1 (.A(a), .B(y), .Y(x));\n  zh33_schmitt_nand2_1 g2 (.A(a), .B(x), .Y(y));\nendmodule\n' > "$scratch/ring.v"
printf 'module open (a, y);\n  input a;\n  output y;\n  wire x;\n  zh33_schmitt_nand2_1 g1 (.A(a), .B(x), .Y(y));\nendmodule\n' > "$scratch/open.v"
printf 'library (cut) {\n  cell (zh33_inv_1) {\n    pin (A) {\n      direction : input;\n' > "$scratch/cut.lib"
{
    printf 'module wide (i, y);\n  input [16:0] i;\n  output y;\n  wire x;\n'
    printf '  zh33_schmitt_nand2_1 g1 (.A(i[0]), .B(i[16]), .Y(x));\n  zh33_inv_1 g2 (.A(x), .Y(y));\nendmodule\n'
} > "$scratch/wide.v"
run() {  # netlist options...
    netlist=$1
    shift
    python3 -m invariants "$netlist" --plain zh33_schmitt_nand2_1 --overhead 30 --margin 0 \
        --work "$scratch/work" --out "$scratch/bad.v" --report "$scratch/bad.txt" "$@"
}
tt="tt_025C_3v30=lib/zh33__tt_025C_3v30.lib"
ss="ss_125C_3v30=lib/zh33__ss_125C_3v30.lib"
expect_fail "missing netlist" "cannot read netlist" run "$scratch/none.v" --liberty "$tt"
expect_fail "netlist that ends inside a module" "has no endmodule\|ends early" run "$scratch/truncated.v" --liberty "$tt"
expect_fail "unknown cell" "unknown cell nokit_inv_1" run "$scratch/unknown.v" --liberty "$tt"
expect_fail "loop in the netlist" "combinational loop" run "$scratch/ring.v" --liberty "$tt"
expect_fail "undriven input" "is not driven" run "$scratch/open.v" --liberty "$tt"
expect_fail "17 inputs without a vector count" "too many for exhaustive" run "$scratch/wide.v" --liberty "$tt"
expect_fail "missing Liberty" "cannot read Liberty" run "$cases/invariants_late.v" --liberty "tt=$scratch/none.lib"
expect_fail "Liberty that ends inside a group" "ends inside a group" run "$cases/invariants_late.v" --liberty "tt=$scratch/cut.lib"
expect_fail "corner given twice" "given twice" run "$cases/invariants_late.v" --liberty "$tt" --liberty "$tt"
expect_fail "z3 out of resources" "never counted as proved" run "$cases/invariants_late.v" --liberty "$tt" --rlimit 1
expect_fail "plain cell that is not a NAND2" "is not !(A & B)" \
    python3 -m invariants "$cases/invariants_late.v" --plain zh33_inv_1 --liberty "$tt" --overhead 30 --margin 0 \
    --work "$scratch/work" --out "$scratch/bad.v" --report "$scratch/bad.txt"
expect_fail "negative margin" "must not be negative" run "$cases/invariants_late.v" --liberty "$tt" --margin -0.1
expect_fail "a draw of 0 vectors" "the vector count must be at least 1" run "$cases/invariants_late.v" --liberty "$tt" --vectors 0
# the interpreter is named by its path, since a link to a virtual environment's python leaves the environment
mkdir -p "$scratch/bin"
python=$(python3 -c 'import sys; print(sys.executable)')
expect_fail "no OpenSTA on PATH" "not on PATH" env PATH="$scratch/bin" \
    "$python" -m invariants "$cases/invariants_early.v" --plain zh33_schmitt_nand2_1 --overhead 30 --margin 0 \
    --liberty "$tt" --liberty "$ss" --work "$scratch/work" --out "$scratch/bad.v" --report "$scratch/bad.txt"
[ ! -e "$scratch/bad.txt" ] && passed=$((passed + 1)) && echo "ok   no report after any error" \
    || { failed=$((failed + 1)); echo "FAIL a report was written by a failed run"; }

# the package's own checks, and Icarus against the tool on the comparator
for check in refuted_one_vector lead_both_orders lead_one_data_pin held_by_tie loop_single_legal verify_loop verify_illegal verify_unequal \
        verify_output_renamed verify_output_missing verify_good constants_agree prover_unknown \
        report_early_order report_early_zero doc_markers choose_no_usable report_unused_filter overhead_cheapest_usable \
        arrivals_good arrivals_outside arrivals_no_end arrivals_twice liberty_direction liberty_line_end; do
    expect_pass "$check" python3 tests/invariants/api.py "$check"
done
expect_pass "Icarus agrees on the mapped comparator" python3 tests/invariants/second_sim.py block/netlist/comparator.v 32
expect_pass "Icarus agrees on the reinforced comparator" python3 tests/invariants/second_sim.py block/netlist/comparator_reinforced.v 32

summary
