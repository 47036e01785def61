#!/bin/sh
# holding current: figures, weakest vectors, the hand calculation and the datasheet block, on session logs
. tests/lib.sh

# the logs are written by hand at tt_025C_3v30 for zh33_inv_1, zh33_schmitt_inv_1 and zh33_nand2_1, with the
# lone devices' lines. every sweep in holding_good.txt ends one step past VPWR/2, and in holding_short.txt the
# sweep of the inverter's Y high stops one step short of it. in holding_not_back.txt the Schmitt inverter's Y
# is still below ground 20 ns after release, and holding_garbled.txt has an O for a 0 in one value.
good=tests/cases/holding_good.txt
cells=zh33_inv_1,zh33_schmitt_inv_1,zh33_nand2_1
hold="python3 benches/holding.py --corners tt_025C_3v30 --cells $cells --work $scratch/work"

# the good log with figure lines given new values
with() {  # file figure value [figure value...]
    file=$1
    shift
    cp $good "$file"
    while [ $# -ge 2 ]; do
        sed -i "s/^\(holding tt_025C_3v30: $1\) = .*\$/\1 = $2/" "$file"
        shift 2
    done
}

# runs on a log, which must exit 0 and print each line
prints() {  # log line...
    log=$1
    shift
    $hold --log "$log" > "$scratch/out" 2>&1 || { cat "$scratch/out"; return 1; }
    for line in "$@"; do
        grep -qxF -- "$line" "$scratch/out" || { printf 'no line "%s" in:\n' "$line"; cat "$scratch/out"; return 1; }
    done
}

# the cells of a row after its cell, output and corner, joined by |, in the first table or in the Schmitt table
row() {  # cell output corner [schmitt]
    if [ "${4:-}" = schmitt ]; then
        sed -n '/^\.\. list-table:: Schmitt cells/,$p' "$scratch/work/table.rst"
    else
        sed '/^\.\. list-table:: Schmitt cells/q' "$scratch/work/table.rst"
    fi | awk -v cell="   * - $1" -v output="     - $2" -v corner="     - $3" '
        $0 == cell { getline a; getline b
            if (a == output && b == corner) {
                line = ""
                while ((getline c) > 0 && c ~ /^     - /) line = line (line == "" ? "" : "|") substr(c, 8)
                print line
                exit
            }
        }'
}

# figures, weakest vectors and the hand calculation of a good log. the sweeps that end at 1.649 V (high) and
# 1.651 V (low) reach VPWR/2 one step past it
expect_pass "good log: every vector's current, the weakest of each state, hand calculation within 5 %" prints $good \
    "tt_025C_3v30 zh33_inv_1_high_a0_ua = 202.000000" \
    "tt_025C_3v30 zh33_nand2_1_high_a0b0_ua = 404.000000" \
    "tt_025C_3v30 zh33_nand2_1_high_weakest_ua = 202.000000" \
    "tt_025C_3v30 zh33_nand2_1_low_weakest_ua = 143.000000" \
    "tt_025C_3v30 zh33_schmitt_inv_1_high_a0_back_ns = 0.250000" \
    "holding: tt_025C_3v30 zh33_inv_1 Y high 202.00 uA, lone PMOS 201.00 uA, 0.5 % apart, agree" \
    "holding: tt_025C_3v30 zh33_inv_1 Y low 244.00 uA, lone NMOS 245.00 uA, 0.4 % apart, agree" \
    "holding: tt_025C_3v30 zh33_schmitt_inv_1 Y high: back within 10 % of VPWR after 0.25 ns"
$hold --log $good > /dev/null 2>&1
expect_pass "good log: table row of the NAND2's Y high names A = 1, B = 0 at 202 uA" \
    test "$(row zh33_nand2_1 'Y high' tt_025C_3v30)" = "A = 1, B = 0|202"
expect_pass "good log: Schmitt table row of the inverter's Y high back after 0.25 ns" \
    test "$(row zh33_schmitt_inv_1 'Y high' tt_025C_3v30 schmitt)" = "105|1.65|3.30|yes, after 0.25 ns"
expect_pass "good log: a row for each state of each cell and one for each Schmitt state" \
    test "$(grep -c '^   \* - zh33_' "$scratch/work/table.rst")" -eq 8

# the sweep's end against VPWR/2
expect_fail "sweep of Y high stops one step short of VPWR/2" \
    "zh33_inv_1 Y high (A = 0): the output never reached VPWR/2, the sweep ends at 1.651 V" \
    no_figure $hold --log tests/cases/holding_short.txt
with "$scratch/low_short.log" nand2_1_low_a1b1_end 1.649
expect_fail "sweep of Y low stops one step short of VPWR/2" \
    "zh33_nand2_1 Y low (A = 1, B = 1): the output never reached VPWR/2, the sweep ends at 1.649 V" \
    no_figure $hold --log "$scratch/low_short.log"
with "$scratch/at_half.log" inv_1_high_a0_end 1.65
expect_pass "sweep of Y high that ends at VPWR/2 exactly" prints "$scratch/at_half.log"
with "$scratch/off_rail.log" nand2_1_high_a0b1_start 3.2
expect_fail "sweep that begins away from the rail" "the sweep begins at 3.2 V, not at the rail of 3.3 V" \
    no_figure $hold --log "$scratch/off_rail.log"
with "$scratch/no_current.log" inv_1_low_a1_current -1.2E-11
expect_fail "cell that sets no current against the move" "the cell sets no current against the move" \
    no_figure $hold --log "$scratch/no_current.log"

# the weaker of two vectors, each way round
with "$scratch/a_weaker.log" nand2_1_high_a0b1_current 0.00019
with "$scratch/b_weaker.log" nand2_1_high_a1b0_current 0.00019
weaker() {  # log row
    $hold --log "$1" > "$scratch/out" 2>&1 || { cat "$scratch/out"; return 1; }
    found=$(row zh33_nand2_1 'Y high' tt_025C_3v30)
    [ "$found" = "$2" ] || { printf 'row "%s", not "%s"\n' "$found" "$2"; return 1; }
}
expect_pass "NAND2's Y high at A = 0, B = 1, the weaker" weaker "$scratch/a_weaker.log" "A = 0, B = 1|190"
expect_pass "NAND2's Y high at A = 1, B = 0, the weaker" weaker "$scratch/b_weaker.log" "A = 1, B = 0|190"
with "$scratch/tie.log" nand2_1_high_a0b1_current 0.000202
expect_pass "NAND2's Y high tied: the first vector, A = 0, B = 1, named" weaker "$scratch/tie.log" "A = 0, B = 1|202"

# broken logs
grep -v '^holding tt_025C_3v30: nand2_1_low_a1b1_current = ' $good > "$scratch/missing.log"
sed '/^holding tt_025C_3v30: inv_1_low_a1_end = /p' $good > "$scratch/twice.log"
grep -v '^holding tt_025C_3v30: schmitt_inv_1_low_a1_back = ' $good > "$scratch/no_back.log"
expect_fail "missing log" "cannot be read" no_figure $hold --log "$scratch/none.log"
expect_fail "garbled number" "cannot read 'holding tt_025C_3v30: nand2_1_low_a1b1_current = O.000143'" \
    no_figure $hold --log tests/cases/holding_garbled.txt
expect_fail "missing figure" "no nand2_1_low_a1b1_current" no_figure $hold --log "$scratch/missing.log"
expect_fail "missing transient figure" "no schmitt_inv_1_low_a1_back" no_figure $hold --log "$scratch/no_back.log"
expect_fail "figure given twice" "inv_1_low_a1_end is given twice" no_figure $hold --log "$scratch/twice.log"
sed 's/^study: done lone_tt_025C_3v30$/Error: measure inv_1_x failed/' $good > "$scratch/failed.log"
expect_fail "log with a failed measure" "ngspice reports: Error: measure inv_1_x failed" \
    no_figure $hold --log "$scratch/failed.log"

# a Schmitt output that does not return is in the table as such
expect_pass "Schmitt inverter's Y high not back: exit 0 and said so" prints tests/cases/holding_not_back.txt \
    "holding: tt_025C_3v30 zh33_schmitt_inv_1 Y high: not back, at -0.772 V 20 ns after release"
$hold --log tests/cases/holding_not_back.txt > /dev/null 2>&1
expect_pass "Schmitt inverter's Y high not back: its row says no" \
    test "$(row zh33_schmitt_inv_1 'Y high' tt_025C_3v30 schmitt)" = "105|-0.77|-0.77|no"
expect_pass "Schmitt inverter's Y high not back: no recovery time printed" sh -c \
    "$hold --log tests/cases/holding_not_back.txt | grep -q 'schmitt_inv_1_low_a1_back_ns' &&
    ! $hold --log tests/cases/holding_not_back.txt | grep -q 'schmitt_inv_1_high_a0_back_ns'"
with "$scratch/just_back.log" schmitt_inv_1_high_a0_final 2.97
expect_pass "Schmitt output at exactly 10 % of VPWR from its rail is back" prints "$scratch/just_back.log" \
    "holding: tt_025C_3v30 zh33_schmitt_inv_1 Y high: back within 10 % of VPWR after 0.25 ns"

# the hand calculation: a lone device's current twice the bench's, and the two states' devices swapped
with "$scratch/double.log" lone_pfet_current 0.000404
expect_fail "lone PMOS at twice the current" "zh33_inv_1 Y high: 202.00 uA against the lone PMOS's 404.00 uA, more than 5 % apart" \
    $hold --log "$scratch/double.log"
with "$scratch/swapped.log" lone_pfet_current 0.000245 lone_nfet_current 0.000201
expect_fail "lone devices of the two states swapped" "zh33_inv_1 Y low: 244.00 uA against the lone NMOS's 201.00 uA" \
    $hold --log "$scratch/swapped.log"
with "$scratch/edge.log" lone_pfet_current 0.000212
expect_pass "lone PMOS 4.7 % above the bench" prints "$scratch/edge.log" \
    "holding: tt_025C_3v30 zh33_inv_1 Y high 202.00 uA, lone PMOS 212.00 uA, 4.7 % apart, agree"
grep -v '^holding tt_025C_3v30: lone_' $good > "$scratch/no_lone.log"
expect_fail "no lone device lines while zh33_inv_1 runs at tt_025C_3v30" "no lone_pfet_current, lone_nfet_current" \
    no_figure $hold --log "$scratch/no_lone.log"
expect_pass "no lone device lines needed without zh33_inv_1" sh -c \
    "python3 benches/holding.py --corners tt_025C_3v30 --cells zh33_nand2_1 --work $scratch/work --log $scratch/no_lone.log > $scratch/out &&
    ! grep -q lone $scratch/out"

# options
expect_fail "unknown cell" "--cells 'zh33_inv_1,zh33_tiehi_1' is not a list of distinct cells" \
    no_figure python3 benches/holding.py --cells zh33_inv_1,zh33_tiehi_1 --log $good --work "$scratch/work"
expect_fail "cell given twice" "is not a list of distinct cells" \
    no_figure python3 benches/holding.py --cells zh33_inv_1,zh33_inv_1 --log $good --work "$scratch/work"
expect_fail "unknown corner" "has no corner tt_000C_3v30" \
    no_figure python3 benches/holding.py --corners tt_000C_3v30 --log $good --work "$scratch/work"
expect_fail "datasheet from some cells only" "--datasheet writes the whole table" \
    no_figure python3 benches/holding.py --corners tt_025C_3v30,ss_125C_3v30 --cells $cells --log $good \
        --work "$scratch/work" --datasheet "$scratch/datasheet.rst"

# the session's decks
expect_pass "decks: every vector at the rails of each state, the reinforced cells' legal ones and glitch states" \
    python3 tests/benches/decks.py holding_cases
expect_pass "decks: the sweep from each rail to one step past VPWR/2 in 1 mV" python3 tests/benches/decks.py holding_sweep
expect_pass "decks: the lone devices at the inverter's sizes and bias" python3 tests/benches/decks.py holding_lone

# the datasheet block, and the committed table held against a log, with the corners and cells run
printf '%s\n' "Holding current" "===============" "" \
    ".. generated by benches/holding.py, do not edit by hand: make datasheet writes it again" \
    ".. end of the generated holding current table" "" "Other text" > "$scratch/datasheet.rst"
moved() {  # run the bench with its whole-table check satisfied by a log of both corners and the three cells
    python3 -c 'import sys
sys.path.insert(0, "benches")
import holding
holding.CELLS = {cell: holding.CELLS[cell] for cell in sys.argv[1].split(",")}
sys.exit(holding.main(sys.argv[2:]))' "$cells" "$@"
}
sed 's/tt_025C_3v30/ss_125C_3v30/g' $good | grep -v 'lone_' > "$scratch/ss.log"
cat $good "$scratch/ss.log" > "$scratch/both.log"
expect_pass "table of both corners written into the datasheet" \
    moved --log "$scratch/both.log" --work "$scratch/work" --datasheet "$scratch/datasheet.rst"
sed -n '/^\.\. generated by benches/,/^\.\. end of the generated/p' "$scratch/datasheet.rst" | sed '1d;$d' |
    grep -v -e '^$' -e '^Made with ' > "$scratch/block.txt"
expect_pass "datasheet block equals the table" sh -c "grep -v '^\$' $scratch/work/table.rst | diff - $scratch/block.txt"
expect_pass "datasheet keeps the text around the block" sh -c "tail -n 1 $scratch/datasheet.rst | grep -qx 'Other text'"
expect_pass "datasheet's table held at both corners" \
    moved --log "$scratch/both.log" --work "$scratch/work" --against "$scratch/datasheet.rst"
expect_pass_shown "datasheet's table held at tt_025C_3v30 and two cells, the rest not compared" \
    python3 benches/holding.py --corners tt_025C_3v30 --cells zh33_inv_1,zh33_nand2_1 --log $good --work "$scratch/work" \
        --against "$scratch/datasheet.rst"
with "$scratch/moved.log" nand2_1_low_a1b1_current 0.000144
expect_fail "datasheet's table against a run where one figure moved" "differs from this run at tt_025C_3v30" \
    python3 benches/holding.py --corners tt_025C_3v30 --cells $cells --log "$scratch/moved.log" --work "$scratch/work" \
        --against "$scratch/datasheet.rst"

summary
