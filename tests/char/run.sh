#!/bin/sh
# characteriser
. tests/lib.sh

small="--corner tt_025C_3v30 --netlists cells --table tests/cases/char_table.tcl"

# corners
printf '%s\n' "tt_025C_3v30 tt 3.3 25" "tt_n40C_3v30 tt 3.3 -40" "tt_125C_3v30 tt 3.3 125" \
    "ss_n40C_3v30 ss 3.3 -40" "ss_125C_3v30 ss 3.3 125" > "$scratch/corners.txt"
expect_pass "five corners read from the limits file" \
    sh -c "tclsh tests/char/corners.tcl signoff/zh33.limits.toml | diff - $scratch/corners.txt"
expect_fail "garbled corner block" "char_corners_garbled.toml:19: garbled line" \
    tclsh char/char.tcl $small --limits tests/cases/char_corners_garbled.toml --results tests/cases/char_good.txt --out "$scratch/bad"
expect_fail "corner block without temp" "corner block has no temp" \
    tclsh char/char.tcl $small --limits tests/cases/char_corners_no_temp.toml --results tests/cases/char_good.txt --out "$scratch/bad"
expect_fail "corner missing from the limits file" "corner tt_025C_3v30 is not in" \
    tclsh char/char.tcl $small --limits tests/cases/char_corners_missing.toml --results tests/cases/char_good.txt --out "$scratch/bad"

# ngspice results
expect_pass "complete results give a Liberty" \
    tclsh char/char.tcl $small --results tests/cases/char_good.txt --out "$scratch/good"
expect_fail "failed measurement" "ngspice reports: Error: measure  p1_d2" \
    tclsh char/char.tcl $small --results tests/cases/char_failed.txt --out "$scratch/bad"
grep -v '^Error: measure' tests/cases/char_failed.txt > "$scratch/failed_only.txt"
expect_fail "measurement marked failed" "ngspice reports: meas tran p1_d2 .* failed!" \
    tclsh char/char.tcl $small --results "$scratch/failed_only.txt" --out "$scratch/bad"
expect_fail "empty result" "holds no results" \
    tclsh char/char.tcl $small --results tests/cases/char_empty.txt --out "$scratch/bad"
expect_fail "garbled result line" "garbled value in 'zh33 1 2 p1_d2 2.18281E-1O'" \
    tclsh char/char.tcl $small --results tests/cases/char_garbled.txt --out "$scratch/bad"
expect_fail "results cut short" "no result for 1 2 p1_e1" \
    tclsh char/char.tcl $small --results tests/cases/char_short.txt --out "$scratch/bad"
printf '%s\n' "Note: Starting dynamic gmin stepping" "Note: Dynamic gmin stepping completed" > "$scratch/notes.err"
expect_pass "notes on stderr beside complete results" \
    tclsh char/char.tcl $small --results tests/cases/char_good.txt --errors "$scratch/notes.err" --out "$scratch/good"
printf '%s\n' "Note: Starting dynamic gmin stepping" "Error: no such vector p1_d2" > "$scratch/error.err"
expect_fail "an error on stderr beside complete results" "error.err:2: ngspice reports: Error: no such vector" \
    tclsh char/char.tcl $small --results tests/cases/char_good.txt --errors "$scratch/error.err" --out "$scratch/bad"
expect_fail "stderr file missing" "error file .*none.err cannot be read" \
    tclsh char/char.tcl $small --results tests/cases/char_good.txt --errors "$scratch/none.err" --out "$scratch/bad"
expect_fail "result line split by a note, as ngspice wrote it with both streams in one file" "garbled result line 'zh33 0 0 p1_d1 1Note: Starting dynamic gmin stepping'" \
    tclsh char/char.tcl $small --results tests/cases/char_split.txt --out "$scratch/bad"
expect_fail "result file missing" "cannot be read" \
    tclsh char/char.tcl $small --results "$scratch/none.txt" --out "$scratch/bad"
expect_fail "netlist missing" "no netlist for zh33_inv_1" \
    tclsh char/char.tcl $small --netlists "$scratch/none" --results tests/cases/char_good.txt --out "$scratch/bad"
expect_pass "no Liberty left behind by a failed run" test ! -e "$scratch/bad"

# capacitance by hand from char_charge.txt, which is char_good.txt with every falling-edge charge p1_q2 scaled
# by 0.7. the six rising charges average 12.36975 fC and the falling ones 8.65205 fC, so over half of 3.3 V the
# pin has 7.497 fF rising and 5.244 fF falling, and over the whole swing 3.748 fF and 2.622 fF
pin_capacitance() {  # liberty capacitance rise fall
    pin="$1.pin"
    sed -n '/pin (A)/,/}/p' "$1" > "$pin"
    for pair in "capacitance $2" "rise_capacitance $3" "fall_capacitance $4"; do
        set -- $pair
        grep -qx " *$1 : $2;" "$pin" || { echo "$1 is not $2:"; grep capacitance "$pin"; return 1; }
    done
}
expect_pass "half-swing capacitance of each edge" \
    tclsh char/char.tcl $small --results tests/cases/char_charge.txt --out "$scratch/charge_half"
expect_pass "rise 7.497 fF, fall 5.244 fF, mean 6.370 fF by hand" \
    pin_capacitance "$scratch/charge_half/zh33__tt_025C_3v30.lib" 0.006370 0.007497 0.005244
expect_pass "whole-swing capacitance of each edge" \
    tclsh char/char.tcl $small --table tests/cases/char_table_whole.tcl --results tests/cases/char_charge.txt --out "$scratch/charge_whole"
expect_pass "rise 3.748 fF, fall 2.622 fF, mean 3.185 fF by hand" \
    pin_capacitance "$scratch/charge_whole/zh33__tt_025C_3v30.lib" 0.003185 0.003748 0.002622

# tie cells, with a constant function, one leakage state and no arc or pin capacitance
tie="--corner tt_025C_3v30 --netlists cells --table tests/cases/char_table_tie.tcl"
expect_pass "tie cells give a Liberty" \
    tclsh char/char.tcl $tie --results tests/cases/char_tie.txt --out "$scratch/tie"
lib="$scratch/tie/zh33__tt_025C_3v30.lib"
expect_pass "tiehi output is the constant 1" \
    sh -c "sed -n '/cell (zh33_tiehi_1)/,/^    }/p' $lib | grep -q 'function : \"1\";'"
expect_pass "tielo output is the constant 0" \
    sh -c "sed -n '/cell (zh33_tielo_1)/,/^    }/p' $lib | grep -q 'function : \"0\";'"
for word in timing capacitance when internal_power; do
    expect_pass "tie cells have no $word" sh -c "! grep -q '^ *$word ' $lib"
done
expect_pass "tie cells leak in one state" \
    test "$(grep -c 'leakage_power ()' "$scratch/tie/zh33__tt_025C_3v30.lib")" -eq 2
expect_fail "constant written the Verilog way" "must be \"0\" or \"1\", not '1'b1'" \
    tclsh char/char.tcl $tie --table tests/cases/char_table_tie_garbled.tcl --results tests/cases/char_tie.txt --out "$scratch/bad"
sed 's/^zh33 level 1 HI .*/zh33 level 1 HI 0.21/' tests/cases/char_tie.txt > "$scratch/tie_low.txt"
expect_fail "tiehi output that sits low" "zh33_tiehi_1 HI does not hold 1" \
    tclsh char/char.tcl $tie --results "$scratch/tie_low.txt" --out "$scratch/bad"
grep -v '^zh33 level 2' tests/cases/char_tie.txt > "$scratch/tie_short.txt"
expect_fail "tielo level missing" "no result for level 2 LO" \
    tclsh char/char.tcl $tie --results "$scratch/tie_short.txt" --out "$scratch/bad"
expect_pass "no Liberty left behind by a failed tie run" test ! -e "$scratch/bad"

# verilog specify blocks of every cell in the table
table_cells=$(echo 'source char/library.tcl; puts [dict keys [char::load_table char/cells.tcl]]' | tclsh)
for cell in $table_cells; do
    mkdir -p "$scratch/cells/$cell"
    cp "cells/$cell/$cell.v" "$scratch/cells/$cell/"
done
# a failed write leaves the copies as they were, so it must fail here and not pass below
expect_pass "specify blocks of every cell of the table written from the typical Liberty" \
    tclsh char/specify.tcl --cells "$scratch/cells" lib/zh33__tt_025C_3v30.lib
for cell in $table_cells; do
    expect_pass "committed specify block of $cell equals a fresh write from the typical Liberty" \
        cmp "$scratch/cells/$cell/$cell.v" "cells/$cell/$cell.v"
done
sed '/specify begin/,/specify end/d' cells/zh33_inv_1/zh33_inv_1.v > "$scratch/cells/zh33_inv_1/zh33_inv_1.v"
expect_fail "Verilog model without the generated block" "has no generated block" \
    tclsh char/specify.tcl --cells "$scratch/cells" lib/zh33__tt_025C_3v30.lib
# row 8 lies past the last input transition. the models are scratch copies, because a wrong pass would fill them
expect_fail "specify point outside the table" "outside" \
    tclsh char/specify.tcl --cells "$scratch/cells" --point 8 3 lib/zh33__tt_025C_3v30.lib
expect_fail "Liberty missing" "cannot be read" \
    tclsh char/specify.tcl --cells "$scratch/cells" "$scratch/none.lib"

# second simulation, printed whether it passes or not
if out=$(tclsh tests/char/second_sim.tcl "$scratch/second" 2>&1); then
    passed=$((passed + 1))
else
    failed=$((failed + 1))
fi
printf '%s\n' "$out"

summary
