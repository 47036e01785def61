#!/bin/sh
# the performance table's log reader, figures, targets and datasheet block, on session logs
. tests/lib.sh

# performance_good.log is the log of "python3 benches/performance.py --cells zh33_inv_1,zh33_schmitt_inv_1,
# zh33_schmitt_nand2_1,zh33_rnand2_c0y1_1" on the extracted netlists with the bench of commit 19a1bcb, its carriage returns
# made line ends, with figure lines for zh33_nand2_1, zh33_nor2_1 and zh33_buf_2 that no session printed set before
# its last two lines, then the figure lines of zh33_rnand2_c1y0_1 copied from the session that made the datasheet's
# table.
# performance_garbled.log is the same log with an O for a 0 in one value.
good=tests/cases/performance_good.log
perf="python3 benches/performance.py --work $scratch/work"

# a log with one figure line given a new value
with() {  # file measure value
    sed "s/^perf: $2 = .*\$/perf: $2 = $3/" $good > "$1"
}

# runs on a log, which must exit 0 and print each line, the lines after -- to stderr
prints() {  # log line... [-- line...]
    log=$1
    shift
    $perf --log "$log" > "$scratch/out" 2> "$scratch/err" || { cat "$scratch/out" "$scratch/err"; return 1; }
    stream=out
    for line in "$@"; do
        if [ "$line" = -- ]; then
            stream=err
        elif ! grep -qxF -- "$line" "$scratch/$stream"; then
            printf 'no line "%s" in std%s:\n' "$line" "$stream"
            cat "$scratch/$stream"
            return 1
        fi
    done
}

lacks() {  # log line
    $perf --log "$1" > "$scratch/out" 2>&1 || { cat "$scratch/out"; return 1; }
    ! grep -F -- "$2" "$scratch/out"
}

# figures of a good log. by hand, the inverter's charges up to half swing, 6.45209 fC rising and 5.52564 fC
# falling, over 1.65 V give 3.910358 fF and 3.348873 fF, and the Schmitt inverter's over the whole edge, 30.8644 fC
# and 30.7055 fC, over 3.3 V give 9.352848 fF and 9.304697 fF
expect_pass "good log: figures of every input and cell" prints $good \
    "tt_025C_3v30 zh33_inv_1_a_delay_input_rise_ps = 131.984000" \
    "tt_025C_3v30 zh33_inv_1_a_delay_input_fall_ps = 152.905000" \
    "tt_025C_3v30 zh33_inv_1_a_energy_fj = 140.150340" \
    "tt_025C_3v30 zh33_inv_1_a_capacitance_rise_ff = 3.910358" \
    "tt_025C_3v30 zh33_inv_1_a_capacitance_fall_ff = 3.348873" \
    "tt_025C_3v30 zh33_schmitt_inv_1_a_capacitance_rise_ff = 9.352848" \
    "tt_025C_3v30 zh33_schmitt_inv_1_a_capacitance_fall_ff = 9.304697" \
    "tt_025C_3v30 zh33_inv_1_delay_ps = 142.444500" \
    "tt_025C_3v30 zh33_nand2_1_delay_ps = 172.500000" \
    "tt_025C_3v30 zh33_nand2_1_energy_fj = 151.800000" \
    "tt_025C_3v30 zh33_nand2_1_energy_delay_fj_ns = 26.185500" \
    "tt_025C_3v30 zh33_buf_2_a_delay_input_rise_ps = 260.000000" \
    "performance: zh33_inv_1 delay 142.4 ps, target 144 ps, met" \
    "performance: zh33_buf_2 energy 264.0 fJ, target 280 fJ, met"
expect_pass "good log: a row for each input and each cell" \
    test "$(grep -c '^   \* - zh33_' "$scratch/work/table.rst")" -eq 21
expect_pass "good log: energy-delay product of zh33_nand2_1, 151.8 fJ x 0.1725 ns by hand, in its table row" sh -c \
    "sed -n '/Mean of the delays/,\$p' $scratch/work/table.rst | grep -A 5 -x '   \* - zh33_nand2_1' | tail -n 1 | grep -qx '     - 26.19'"
expect_pass "good log: the inverter's row ends in its rise and fall capacitances" sh -c \
    "sed '/Mean of the delays/q' $scratch/work/table.rst | grep -A 6 -x '   \* - zh33_inv_1' | tail -n 2 | tr -d '\n' |
    grep -qx '     - 3.91     - 3.35'"
expect_pass "good log: the caption takes the Schmitt cells over the whole edge" \
    grep -q 'For zh33_schmitt_inv_1 and zh33_schmitt_nand2_1 it is the charge from 0.5 ns before each edge to 5 ns after' \
    "$scratch/work/table.rst"
expect_pass "good log: no cell without a target is judged" lacks $good "zh33_schmitt_inv_1 delay"
expect_pass "good log read for two cells" sh -c "$perf --cells zh33_nor2_1,zh33_inv_1 --log $good > $scratch/two.txt &&
    grep -qx 'tt_025C_3v30 zh33_nor2_1_delay_ps = 197.500000' $scratch/two.txt && ! grep -q schmitt $scratch/two.txt &&
    test \$(grep -c '^   \* - zh33_' $scratch/work/table.rst) -eq 5"
expect_pass "good log read for two cells: no whole-edge sentence in the caption" sh -c \
    "$perf --cells zh33_nor2_1,zh33_inv_1 --log $good > /dev/null && grep -q 'up to the input.s half swing, over half VPWR' $scratch/work/table.rst &&
    ! grep -q 'over the whole\|before each edge to' $scratch/work/table.rst"

# the larger energy of a two-input cell, each way round
with "$scratch/a_larger.log" nand2_1_a_supply -4.8E-14
with "$scratch/b_larger.log" nand2_1_b_supply -4.8E-14
sed -i 's/^perf: nand2_1_b_supply = .*$/perf: nand2_1_b_supply = -4.5E-14/' "$scratch/a_larger.log"
sed -i 's/^perf: nand2_1_a_supply = .*$/perf: nand2_1_a_supply = -4.5E-14/' "$scratch/b_larger.log"
expect_pass "NAND2 judged by A, which draws more" prints "$scratch/a_larger.log" \
    "tt_025C_3v30 zh33_nand2_1_a_energy_fj = 158.400000" "tt_025C_3v30 zh33_nand2_1_b_energy_fj = 148.500000" \
    "tt_025C_3v30 zh33_nand2_1_energy_fj = 158.400000" "performance: zh33_nand2_1 energy 158.4 fJ, target 154 fJ, over" \
    "tt_025C_3v30 zh33_nand2_1_energy_delay_fj_ns = 27.324000" \
    -- "performance: over target: zh33_nand2_1 energy 158.4 (target 154)"
expect_pass "NAND2 judged by B, which draws more" prints "$scratch/b_larger.log" \
    "tt_025C_3v30 zh33_nand2_1_a_energy_fj = 148.500000" "tt_025C_3v30 zh33_nand2_1_b_energy_fj = 158.400000" \
    "tt_025C_3v30 zh33_nand2_1_energy_fj = 158.400000" "performance: zh33_nand2_1 energy 158.4 fJ, target 154 fJ, over" \
    "tt_025C_3v30 zh33_nand2_1_energy_delay_fj_ns = 27.324000" \
    -- "performance: over target: zh33_nand2_1 energy 158.4 (target 154)"

# just past and just under the inverter's delay target of 144 ps
with "$scratch/past.log" inv_1_a_delay_rise 1.32E-10
sed -i 's/^perf: inv_1_a_delay_fall = .*$/perf: inv_1_a_delay_fall = 1.562E-10/' "$scratch/past.log"
with "$scratch/under.log" inv_1_a_delay_rise 1.32E-10
sed -i 's/^perf: inv_1_a_delay_fall = .*$/perf: inv_1_a_delay_fall = 1.558E-10/' "$scratch/under.log"
expect_pass "inverter at 144.1 ps, just past its target, exits 0" prints "$scratch/past.log" \
    "performance: zh33_inv_1 delay 144.1 ps, target 144 ps, over" -- "performance: over target: zh33_inv_1 delay 144.1 (target 144)"
expect_pass "inverter at 143.9 ps, just under its target" prints "$scratch/under.log" \
    "performance: zh33_inv_1 delay 143.9 ps, target 144 ps, met"
expect_pass "inverter at 143.9 ps is not over target" lacks "$scratch/under.log" "over target: zh33_inv_1 delay"
expect_pass "table marks the inverter's delay over target" sh -c \
    "$perf --log $scratch/past.log > /dev/null 2>&1 && grep -qx '     - 144, over' $scratch/work/table.rst"
with "$scratch/at.log" inv_1_a_delay_rise 1.44E-10
sed -i 's/^perf: inv_1_a_delay_fall = .*$/perf: inv_1_a_delay_fall = 1.44E-10/' "$scratch/at.log"
expect_pass "inverter at exactly 144 ps, its target, is met" prints "$scratch/at.log" \
    "performance: zh33_inv_1 delay 144.0 ps, target 144 ps, met"
expect_pass "table marks the inverter's delay of exactly 144 ps met" sh -c \
    "$perf --log $scratch/at.log > /dev/null 2>&1 && grep -qx '     - 144, met' $scratch/work/table.rst"

# broken logs
: > "$scratch/empty.log"
grep -v '^perf: nor2_1_b_supply = ' $good > "$scratch/missing.log"
grep -v '^perf: inv_1_a_input_fall = ' $good > "$scratch/no_fall.log"
{ cat $good; echo "perf: inv_1_a_supply = -4.2E-14"; } > "$scratch/twice.log"
sed 's/^perf: inv_1_a_input_rise = \(.*\)$/perf: inv_1_a_input_rise = \1 C/' $good > "$scratch/unit.log"
sed 's/^perf: buf_2_a_delay_fall = .*$/ meas tran buf_2_a_delay_fall trig v(in_buf_2_a) val=1.65 fall=1 targ v(out_buf_2_a) val=1.65 fall=1 failed!\nperf: buf_2_a_delay_fall = /' \
    $good > "$scratch/failed.log"
with "$scratch/negative.log" schmitt_inv_1_a_delay_fall -3.94896E-10
grep -v -e '^perf: nand2_1_' -e '^perf: nor2_1_' -e '^perf: buf_2_' $good > "$scratch/four.log"
expect_fail "missing log" "none.log cannot be read" no_figure $perf --log "$scratch/none.log"
expect_fail "empty log" "empty.log holds no figures" no_figure $perf --log "$scratch/empty.log"
expect_fail "garbled number" "performance_garbled.log:92: cannot read 'perf: schmitt_inv_1_a_input_fall = 3.O7055E-14'" \
    no_figure $perf --log tests/cases/performance_garbled.log
expect_fail "figure missing" "missing.log: no nor2_1_b_supply" no_figure $perf --log "$scratch/missing.log"
expect_fail "falling edge's charge missing" "no_fall.log: no inv_1_a_input_fall" no_figure $perf --log "$scratch/no_fall.log"
expect_fail "figure given twice" "inv_1_a_supply is given twice" no_figure $perf --log "$scratch/twice.log"
expect_fail "word after the number" "cannot read 'perf: inv_1_a_input_rise = -6.45209E-15 C'" no_figure $perf --log "$scratch/unit.log"
expect_fail "measure that ngspice reports as failed" "ngspice reports: meas tran buf_2_a_delay_fall .* failed!" \
    no_figure $perf --log "$scratch/failed.log"
expect_fail "output crossing before the input" "zh33_schmitt_inv_1 A: the input fall delay of -394.896 is not above 0" \
    no_figure $perf --log "$scratch/negative.log"
expect_fail "log of four cells read for all seven" "no nand2_1_a_delay_rise" \
    no_figure $perf --log "$scratch/four.log"
# a figure of exactly 0, and the energy of a window that ends before it starts, which ngspice gives as 0
with "$scratch/zero_delay.log" inv_1_a_delay_rise 0
sed -e 's/^schmitt_inv_1_a_supply= .*$/schmitt_inv_1_a_supply=  0.00000e+00 from=  nan to=  5.00000e-10/' \
    -e 's/^perf: schmitt_inv_1_a_supply = .*$/perf: schmitt_inv_1_a_supply = 0/' $good > "$scratch/reversed.log"
expect_fail "input rise delay of exactly 0" "zh33_inv_1 A: the input rise delay of 0 is not above 0" \
    no_figure $perf --log "$scratch/zero_delay.log"
expect_fail "energy window that ends before it starts" "zh33_schmitt_inv_1 A: the energy of -\?0 is not above 0" \
    no_figure $perf --log "$scratch/reversed.log"

# each edge's charge of the wrong sign, as a source current of the other sense would give
with "$scratch/fall_sign.log" nand2_1_a_input_fall -5.00000E-15
with "$scratch/rise_sign.log" inv_1_a_input_rise 6.45209E-15
expect_fail "falling edge's charge drawn, not returned" "zh33_nand2_1 A: the input fall capacitance of -3.0303 is not above 0" \
    no_figure $perf --log "$scratch/fall_sign.log"
expect_fail "rising edge's charge returned, not drawn" "zh33_inv_1 A: the input rise capacitance of -3.91036 is not above 0" \
    no_figure $perf --log "$scratch/rise_sign.log"

# the characteriser's table, which says which cells take their capacitance over the whole edge, with spice.ROOT
# moved to a copy of its reader and an edited table
characteriser() {  # folder sed-script
    mkdir -p "$scratch/$1/char"
    cp char/library.tcl "$scratch/$1/char/"
    sed "$2" char/cells.tcl > "$scratch/$1/char/cells.tcl"
}
moved() {  # folder option...
    folder=$scratch/$1
    shift
    python3 -c 'import sys
from pathlib import Path
sys.path.insert(0, "benches")
import performance, spice
spice.ROOT = Path(sys.argv[1]).resolve()
sys.exit(performance.main(sys.argv[2:]))' "$folder" --work "$scratch/work" --log $good "$@"
}
moved_prints() {  # folder line...
    moved "$1" > "$scratch/moved.txt" 2>&1 || { cat "$scratch/moved.txt"; return 1; }
    shift
    for line in "$@"; do
        grep -qxF -- "$line" "$scratch/moved.txt" || { printf 'no line "%s" in:\n' "$line"; cat "$scratch/moved.txt"; return 1; }
    done
}
characteriser copy ''
characteriser half '/^char::cell zh33_schmitt_inv_1 {/,/^}/ { /charge whole/d }'
characteriser no_buffer '/^char::cell zh33_buf_2 {/,/^}/d'
characteriser garbled 's/charge whole/charge all/'
mkdir -p "$scratch/no_table/char"
cp char/library.tcl "$scratch/no_table/char/"
expect_pass "copy of the characteriser's table: the Schmitt inverter over the whole edge, the inverter over half" \
    moved_prints copy "tt_025C_3v30 zh33_schmitt_inv_1_a_capacitance_rise_ff = 9.352848" \
    "tt_025C_3v30 zh33_inv_1_a_capacitance_rise_ff = 3.910358"
expect_pass "Schmitt inverter without 'charge whole': over half VPWR, twice the figures, the Schmitt NAND2 as before" \
    moved_prints half "tt_025C_3v30 zh33_schmitt_inv_1_a_capacitance_rise_ff = 18.705697" \
    "tt_025C_3v30 zh33_schmitt_inv_1_a_capacitance_fall_ff = 18.609394" \
    "tt_025C_3v30 zh33_schmitt_nand2_1_a_capacitance_rise_ff = 7.154394"
expect_fail "cell of the table missing from the characteriser's" "no_buffer/char/cells.tcl has no zh33_buf_2" \
    no_figure moved no_buffer
expect_pass "characteriser's table without zh33_buf_2, read for two cells that it has" \
    moved no_buffer --cells zh33_inv_1,zh33_schmitt_inv_1
expect_fail "charge neither half nor whole in the characteriser's table" "charge must be half or whole, not 'all'" \
    no_figure moved garbled
expect_fail "characteriser's table missing" "no_table/char/cells.tcl cannot be read: couldn't read file" \
    no_figure moved no_table
expect_fail "no tclsh to read the characteriser's table" "tclsh cannot be run" \
    no_figure env PATH="$(pwd)/.venv/bin" $perf --log $good

# options and netlists
expect_fail "unknown cell" "--cells 'zh33_inv_1,zh33_nokit_1' is not a list of distinct cells" \
    no_figure $perf --cells zh33_inv_1,zh33_nokit_1 --log $good
expect_fail "cell given twice" "is not a list of distinct cells" no_figure $perf --cells zh33_inv_1,zh33_inv_1 --log $good
expect_fail "load that is no capacitance" "--load '10x' is not a capacitance" no_figure $perf --load 10x --log $good
expect_pass "load of exactly 0" sh -c "$perf --load 0 --log $good > /dev/null && grep -q ', no load on the output, ' $scratch/work/table.rst"
mkdir -p "$scratch/netlists"
for cell in zh33_inv_1 zh33_schmitt_inv_1 zh33_schmitt_nand2_1 zh33_rnand2_c0y1_1; do
    cp cells/$cell/$cell.spice "$scratch/netlists/"
done
expect_fail "every cell without the netlists of three" "no netlist for zh33_nand2_1 in" \
    no_figure $perf --netlists "$scratch/netlists"

# the session's decks
expect_pass "decks: each delay ends on the output edge of the Liberty's timing_sense" python3 tests/benches/decks.py performance_sense
expect_pass "decks: the energy and input charge windows" python3 tests/benches/decks.py performance_window
expect_pass "decks: a load capacitor on each output at 10 fF, none at 0" python3 tests/benches/decks.py performance_load

# the datasheet block
printf '%s\n' "Performance" "===========" "" \
    ".. generated by benches/performance.py, do not edit by hand: make datasheet writes it again" \
    ".. end of the generated performance table" "" "Other text" > "$scratch/datasheet.rst"
expect_pass "table written into the datasheet" $perf --log $good --datasheet "$scratch/datasheet.rst"
sed -n '/^\.\. generated by benches/,/^\.\. end of the generated/p' "$scratch/datasheet.rst" | sed '1d;$d' |
    grep -v -e '^$' -e '^Made with ' > "$scratch/block.txt"
expect_pass "datasheet block equals the table" sh -c "grep -v '^\$' $scratch/work/table.rst | diff - $scratch/block.txt"
expect_pass "datasheet keeps the text around the block" sh -c "tail -n 1 $scratch/datasheet.rst | grep -qx 'Other text'"
expect_pass "table written twice gives the same datasheet" sh -c \
    "cp $scratch/datasheet.rst $scratch/once.rst && $perf --log $good --datasheet $scratch/datasheet.rst > /dev/null && cmp $scratch/once.rst $scratch/datasheet.rst"
echo "Performance" > "$scratch/no_markers.rst"
expect_fail "datasheet without markers" "needs exactly one pair of marker lines" \
    $perf --log $good --datasheet "$scratch/no_markers.rst"
sed '/^\.\. generated by benches/p' "$scratch/datasheet.rst" > "$scratch/begin_twice.rst"
expect_fail "datasheet with its begin marker twice" "needs exactly one pair of marker lines" \
    $perf --log $good --datasheet "$scratch/begin_twice.rst"

# the stamp over the table, with spice.ROOT moved to a throwaway repository
stamped() {  # repository stamp
    made=$(cd benches && python3 -c 'import sys, spice
from pathlib import Path
spice.ROOT = Path(sys.argv[1]).resolve()
print(spice.provenance("benches/performance.py", ["--log", "run.log"], "ngspice-45", sys.argv[1] + "/datasheet.rst"))' "$1") || return 1
    [ "$made" = "$2" ] || { printf 'stamp "%s", not "%s"\n' "$made" "$2"; return 1; }
}

repo="$scratch/repo"
mkdir "$repo"
echo "Performance" > "$repo/datasheet.rst"
echo "Cells" > "$repo/cells.rst"
git -C "$repo" init -q
git -C "$repo" add datasheet.rst cells.rst
git -C "$repo" -c user.name=test -c user.email=test@localhost -c commit.gpgsign=false commit -q -m tables
commit=$(git -C "$repo" rev-parse --short HEAD)
echo "Table" >> "$repo/datasheet.rst"
expect_pass "stamp at a commit, the datasheet changed since not counted" stamped "$repo" \
    "Made with ngspice-45 by \`\`python3 benches/performance.py --log run.log\`\` at commit $commit."
echo "More cells" >> "$repo/cells.rst"
expect_pass "stamp of a tree with another file changed" stamped "$repo" \
    "Made with ngspice-45 by \`\`python3 benches/performance.py --log run.log\`\` at commit $commit, with uncommitted changes."

summary
