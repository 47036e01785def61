#!/bin/sh
# performance table in ngspice: the load's share of the energy, the Liberty's delays and capacitances, and the datasheet's table
. tests/lib.sh

run=build/tests/performance
rm -rf "$run"
mkdir -p "$run"

present=""
absent=""
# every cell of the table that benches/performance.py writes
cells=$(cd benches && python3 -c 'import performance; print(" ".join(performance.CELLS))')
[ -n "$cells" ] || { echo "FAIL no cell list from benches/performance.py"; exit 1; }
for cell in $cells; do
    if [ -f "build/extracted/$cell.spice" ]; then
        present="$present,$cell"
    else
        absent="$absent $cell"
    fi
done
present=${present#,}
[ -n "$absent" ] && echo "     no extracted netlist of:$absent"

# one session with the table's 10 fF and one without load, of every cell extracted
session() {  # label work option...
    label=$1 work=$2
    shift 2
    start=$(date +%s)
    python3 benches/performance.py --netlists build/extracted --cells "$present" --work "$work" "$@" > "$work.txt" 2>&1
    rc=$?
    echo "     session $label: $(($(date +%s) - start)) s"
    return $rc
}
session "at 10 fF" "$run/load"
load_rc=$?
session "without load" "$run/none" --load 0
none_rc=$?
expect_pass "session at 10 fF runs" sh -c "test -n '$present' && test $load_rc -eq 0 || { cat $run/load.txt; exit 1; }"
expect_pass "session without load runs" sh -c "test -n '$present' && test $none_rc -eq 0 || { cat $run/none.txt; exit 1; }"

# energy at 10 fF less energy without load against 10 fF x 3.3 V x 3.3 V = 108.9 fJ, within 3 %, for the
# static gates. the Schmitt cells and the reinforced NAND2 are listed but not judged, because the load also
# changes what their inner nodes draw.
share() {
    awk '
        $2 !~ /^zh33_.*_[a-z]_energy_fj$/ { next }
        $4 !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ { print FILENAME ": no number in: " $0; bad = 1; next }
        FILENAME == ARGV[1] { load[$2] = $4; next }
        { none[$2] = $4 }
        END {
            split("zh33_inv_1 zh33_nand2_1 zh33_nor2_1 zh33_buf_2", names, " ")
            for (k in names) judged[names[k]] = 1
            if (!("zh33_inv_1_a_energy_fj" in load)) { print "no energy of zh33_inv_1 at 10 fF"; bad = 1 }
            for (name in load) {
                if (!(name in none)) { print "no " name " without load"; bad = 1; continue }
                cell = name
                sub(/_[a-z]_energy_fj$/, "", cell)
                d = load[name] - none[name]
                off = (d - 108.9) / 108.9 * 100
                far = off > 3 || off < -3
                printf "%-34s %8.2f - %7.2f = %7.2f fJ, %+6.2f %%%s\n", name, load[name], none[name], d, off,
                    (!(cell in judged) ? ", not judged" : far ? ", too far" : "")
                if ((cell in judged) && far) bad = 1
            }
            exit bad
        }' "$run/load.txt" "$run/none.txt"
}
expect_pass "the load's share of each static gate's energy is 108.9 fJ within 3 %" share
share | sort | sed 's/^/     /'

# delays and input capacitances at 10 fF against the tables of the characteriser, which runs its own benches
liberty() {
    python3 tests/benches/performance_liberty.py "$run/load.txt" lib/zh33__tt_025C_3v30.lib
}
expect_pass "delays and input capacitances at 10 fF agree with lib/zh33__tt_025C_3v30.lib" liberty
liberty 2>&1 | sed 's/^/     /'

# the same check against the Liberty with each input's rise and fall capacitance exchanged. no input has them more
# than 30 % apart. those of the five cells below lie 18.7 % to 28 % apart and each must be caught, the others (the
# Schmitt cells and zh33_rnand2_c0y1_1) 1.2 % at most
swapped() {
    sed -e 's/^\( *\)rise_capacitance :/\1exchanged :/' -e 's/^\( *\)fall_capacitance :/\1rise_capacitance :/' \
        -e 's/^\( *\)exchanged :/\1fall_capacitance :/' lib/zh33__tt_025C_3v30.lib > "$run/swapped.lib"
    if python3 tests/benches/performance_liberty.py "$run/load.txt" "$run/swapped.lib" > "$run/swapped.txt" 2>&1; then
        echo "the check passes with rise and fall capacitance exchanged"
        return 1
    fi
    for input in "zh33_inv_1 A" "zh33_nand2_1 A" "zh33_nand2_1 B" "zh33_nor2_1 A" "zh33_nor2_1 B" "zh33_buf_2 A" \
        "zh33_rnand2_c1y0_1 A" "zh33_rnand2_c1y0_1 B"; do
        if ! grep -q "^$input input [a-z]* capacitance .*, too far\$" "$run/swapped.txt"; then
            echo "$input is not caught:"
            cat "$run/swapped.txt"
            return 1
        fi
    done
}
expect_pass "rise and fall capacitance exchanged in the Liberty: each input whose two differ by 18.7 % or more too far" swapped

# a missed target is a row of signoff/pending that gives the measured figure, and a met one has no row. only the
# rows of a cell's target (target:zh33_...) are this session's, others such as target:sta_stage_agreement are not
targets_listed() {  # session output, pending list
    awk '
        FILENAME == ARGV[1] && /^performance: zh33_[a-z0-9_]* (delay|energy) [0-9.]+ (ps|fJ), target [0-9.]+ (ps|fJ), (met|over)$/ {
            judged++
            key = "target:" $2 ":" $3
            if ($NF == "over") { over[key] = $4 } else { met[key] = 1 }
            next
        }
        FILENAME == ARGV[2] && /^target:zh33_/ { listed[$1] = $0 }
        END {
            if (!judged) { print "the session judged no target"; exit 1 }
            for (key in over) {
                if (!(key in listed)) { print "no row " key " in signoff/pending for " over[key]; bad = 1 }
                else if (index(listed[key], " " over[key] " ") == 0) { print "the row " key " does not give " over[key]; bad = 1 }
            }
            for (key in listed) if (!(key in over)) { print "the row " key " names a target that is met or not judged"; bad = 1 }
            exit bad
        }' "$1" "$2"
}
expect_pass "each missed target is listed in signoff/pending with its figure, and no other" targets_listed "$run/load.txt" signoff/pending

# the committed table against one just written of every cell, without the line that names the run
committed_table() {
    if [ -n "$absent" ]; then
        echo "no fresh table of every cell: no extracted netlist of$absent"
        return 1
    fi
    sed -n '/^\.\. generated by benches\/performance.py, do not edit/,/^\.\. end of the generated performance table/p' doc/datasheet.rst |
        sed '1d;$d' | grep -v -e '^$' -e '^Made with ' > "$run/committed.txt"
    if [ ! -s "$run/committed.txt" ]; then
        echo "doc/datasheet.rst holds no performance table between its markers"
        return 1
    fi
    grep -v '^$' "$run/load/table.rst" > "$run/fresh.txt" && diff "$run/committed.txt" "$run/fresh.txt"
}
expect_pass "doc/datasheet.rst holds the performance table that a run writes now" committed_table

summary
