#!/bin/sh
# the performance table's delays and input capacitances against the Liberty, on small fixtures
. tests/lib.sh

# performance_liberty.txt holds the lines of zh33_nand2_1 and zh33_buf_2 that "python3 benches/performance.py
# --netlists build/extracted" printed with the bench of commit 19a1bcb, which gives the same table as the datasheet's,
# the others deleted. performance_liberty.lib is lib/zh33__tt_025C_3v30.lib of that commit cut down by a script to those
# two cells, without power, leakage, pg_pin and transition groups. there zh33_nand2_1 A has cell_fall 192.543 ps at
# 0.15 ns and 10 fF, from the points at 0.09 and 0.24 ns and 6 and 15 fF, so its limits are 173.29 ps and 211.80 ps.
# its rise_capacitance of 3.746 fF allows 3.184 fF to 4.308 fF, and the fall_capacitance of 3.206 fF of zh33_buf_2 A
# allows 2.725 fF to 3.687 fF.
figures=tests/cases/performance_liberty.txt
liberty=tests/cases/performance_liberty.lib
check="python3 tests/benches/performance_liberty.py"

# a copy of the figures with one value changed
with() {  # file figure value [figure value]
    file=$1
    shift
    cp $figures "$file"
    while [ $# -ge 2 ]; do
        sed -i "s/^\(tt_025C_3v30 $1 = \).*\$/\1$2/" "$file"
        shift 2
    done
}

# runs the check, which must exit 0 and print each line
prints() {  # figures liberty line...
    $check "$1" "$2" > "$scratch/out" 2>&1 || { cat "$scratch/out"; return 1; }
    shift 2
    has_lines "$scratch/out" "$@" || return 1
    ! grep 'too far\|crossed fits better' "$scratch/out"
}

# agreeing figures
expect_pass "figures of the session agree with the Liberty" prints $figures $liberty \
    "zh33_nand2_1 A input rise delay 192.4 ps, Liberty cell_fall 192.5 ps, -0.1 % (limit 10 %)" \
    "zh33_nand2_1 A input fall delay 155.2 ps, Liberty cell_rise 153.8 ps, +0.9 % (limit 10 %)" \
    "zh33_nand2_1 B input rise capacitance 4.09 fF, Liberty rise_capacitance 4.33 fF, -5.4 % (limit 15 %)" \
    "zh33_nand2_1 B input fall capacitance 3.47 fF, Liberty fall_capacitance 3.54 fF, -2.1 % (limit 15 %)" \
    "zh33_nand2_1 B edges 0.8 ps off as paired, 31.5 ps off crossed" \
    "zh33_buf_2 A input rise delay 207.7 ps, Liberty cell_rise 205.9 ps, +0.9 % (limit 10 %)" \
    "zh33_buf_2 A input fall delay 228.0 ps, Liberty cell_fall 226.9 ps, +0.5 % (limit 10 %)" \
    "zh33_buf_2 A input rise capacitance 3.65 fF, Liberty rise_capacitance 3.97 fF, -8.0 % (limit 15 %)" \
    "zh33_buf_2 A input fall capacitance 3.12 fF, Liberty fall_capacitance 3.21 fF, -2.8 % (limit 15 %)"
expect_pass "fifteen comparisons" test "$(grep -c '^zh33_' "$scratch/out")" -eq 15

# swapped edges and senses
with "$scratch/nand2_a.txt" zh33_nand2_1_a_delay_input_rise_ps 155.196000 zh33_nand2_1_a_delay_input_fall_ps 192.422000
with "$scratch/nand2_b.txt" zh33_nand2_1_b_delay_input_rise_ps 164.674000 zh33_nand2_1_b_delay_input_fall_ps 180.266000
with "$scratch/buf.txt" zh33_buf_2_a_delay_input_rise_ps 227.961000 zh33_buf_2_a_delay_input_fall_ps 207.672000
sed '/cell (zh33_buf_2)/,$ s/positive_unate/negative_unate/' $liberty > "$scratch/sense.lib"
expect_fail "NAND2 A with rise and fall swapped" "zh33_nand2_1 A input rise delay 155.2 ps, Liberty cell_fall 192.5 ps, -19.4 % (limit 10 %), too far" \
    $check "$scratch/nand2_a.txt" $liberty
expect_fail "NAND2 B with rise and fall swapped, each within 10 %" "zh33_nand2_1 B edges 31.5 ps off as paired, 0.8 ps off crossed, crossed fits better" \
    $check "$scratch/nand2_b.txt" $liberty
expect_fail "buffer with rise and fall swapped" "zh33_buf_2 A edges 41.3 ps off as paired, 2.9 ps off crossed, crossed fits better" \
    $check "$scratch/buf.txt" $liberty
expect_fail "buffer given as inverting in the Liberty" "zh33_buf_2 A input rise delay 207.7 ps, Liberty cell_fall 226.9 ps" \
    $check $figures "$scratch/sense.lib"

# swapped capacitances. no input of the tt_025C_3v30 Liberty has rise and fall capacitances more than 30 % apart
# (zh33_rnand2_c1y0_1 B the most, 28 %), so these swap the pins of the fixture with the most and the least apart:
# zh33_buf_2 A (3.970 fF and 3.206 fF, 24 %) and zh33_nand2_1 A (3.746 fF and 3.137 fF, 19 %). the table's rise
# figure then stays within 15 % of the Liberty's fall_capacitance and only the falling figure is caught.
swap_capacitances() {  # file rise fall
    sed -e "s/rise_capacitance : $2;/rise_capacitance : $3;/" -e "s/fall_capacitance : $3;/fall_capacitance : $2;/" $liberty > "$1"
}
swap_capacitances "$scratch/buf_capacitances.lib" 0.003970 0.003206
swap_capacitances "$scratch/nand2_capacitances.lib" 0.003746 0.003137
with "$scratch/nand2_b_capacitances.txt" zh33_nand2_1_b_capacitance_rise_ff 3.466903 zh33_nand2_1_b_capacitance_fall_ff 4.092267
expect_fail "buffer with rise and fall capacitance swapped in the Liberty" \
    "zh33_buf_2 A input fall capacitance 3.12 fF, Liberty fall_capacitance 3.97 fF, -21.5 % (limit 15 %), too far" \
    $check $figures "$scratch/buf_capacitances.lib"
expect_pass "buffer's rise capacitance within 15 % of the swapped Liberty's" sh -c \
    "$check $figures $scratch/buf_capacitances.lib | grep -qx 'zh33_buf_2 A input rise capacitance 3.65 fF, Liberty rise_capacitance 3.21 fF, +13.9 % (limit 15 %)'"
expect_fail "NAND2 A with rise and fall capacitance swapped in the Liberty" \
    "zh33_nand2_1 A input fall capacitance 3.01 fF, Liberty fall_capacitance 3.75 fF, -19.6 % (limit 15 %), too far" \
    $check $figures "$scratch/nand2_capacitances.lib"
expect_fail "NAND2 B with rise and fall capacitance swapped in the figures" \
    "zh33_nand2_1 B input rise capacitance 3.47 fF, Liberty rise_capacitance 4.33 fF, -19.9 % (limit 15 %), too far" \
    $check "$scratch/nand2_b_capacitances.txt" $liberty

# factors of 2 and the limits
with "$scratch/double.txt" zh33_nand2_1_b_delay_input_fall_ps 329.348000
with "$scratch/half.txt" zh33_buf_2_a_delay_input_rise_ps 103.836000
with "$scratch/past.txt" zh33_nand2_1_a_delay_input_rise_ps 212.000000
with "$scratch/inside.txt" zh33_nand2_1_a_delay_input_rise_ps 211.600000
with "$scratch/low.txt" zh33_nand2_1_a_delay_input_rise_ps 173.100000
expect_fail "delay twice the Liberty's" "zh33_nand2_1 B input fall delay 329.3 ps, Liberty cell_rise 164.1 ps, +100.7 % (limit 10 %), too far" \
    $check "$scratch/double.txt" $liberty
expect_fail "delay half the Liberty's" "zh33_buf_2 A input rise delay 103.8 ps, Liberty cell_rise 205.9 ps, -49.6 % (limit 10 %), too far" \
    $check "$scratch/half.txt" $liberty
expect_fail "delay 10.1 % above the Liberty's" "zh33_nand2_1 A input rise delay 212.0 ps, Liberty cell_fall 192.5 ps, +10.1 % (limit 10 %), too far" \
    $check "$scratch/past.txt" $liberty
expect_pass "delay 9.9 % above the Liberty's" prints "$scratch/inside.txt" $liberty \
    "zh33_nand2_1 A input rise delay 211.6 ps, Liberty cell_fall 192.5 ps, +9.9 % (limit 10 %)"
expect_fail "delay 10.1 % below the Liberty's" "zh33_nand2_1 A input rise delay 173.1 ps, Liberty cell_fall 192.5 ps, -10.1 % (limit 10 %), too far" \
    $check "$scratch/low.txt" $liberty

# capacitances a factor of 2 off: the table's figures doubled and halved, and the Liberty's halved, as a half-swing
# charge over the whole VPWR would give
with "$scratch/capacitance_double.txt" zh33_nand2_1_b_capacitance_rise_ff 8.184534
with "$scratch/capacitance_half.txt" zh33_buf_2_a_capacitance_fall_ff 1.558294
sed -e 's/rise_capacitance : 0.003746;/rise_capacitance : 0.001873;/' \
    -e 's/fall_capacitance : 0.003137;/fall_capacitance : 0.001569;/' $liberty > "$scratch/capacitance_half.lib"
expect_fail "input rise capacitance twice the table's" \
    "zh33_nand2_1 B input rise capacitance 8.18 fF, Liberty rise_capacitance 4.33 fF, +89.2 % (limit 15 %), too far" \
    $check "$scratch/capacitance_double.txt" $liberty
expect_fail "input fall capacitance half the table's" \
    "zh33_buf_2 A input fall capacitance 1.56 fF, Liberty fall_capacitance 3.21 fF, -51.4 % (limit 15 %), too far" \
    $check "$scratch/capacitance_half.txt" $liberty
expect_fail "Liberty's capacitances of NAND2 A halved" \
    "zh33_nand2_1 A input fall capacitance 3.01 fF, Liberty fall_capacitance 1.57 fF, +91.9 % (limit 15 %), too far" \
    $check $figures "$scratch/capacitance_half.lib"

# just past and just inside the 15 % limit, a rise capacitance above the Liberty's and a fall capacitance below
with "$scratch/rise_past.txt" zh33_nand2_1_a_capacitance_rise_ff 4.311700
with "$scratch/rise_inside.txt" zh33_nand2_1_a_capacitance_rise_ff 4.304200
with "$scratch/fall_past.txt" zh33_buf_2_a_capacitance_fall_ff 2.721500
with "$scratch/fall_inside.txt" zh33_buf_2_a_capacitance_fall_ff 2.728300
expect_fail "rise capacitance 15.1 % above the Liberty's" \
    "zh33_nand2_1 A input rise capacitance 4.31 fF, Liberty rise_capacitance 3.75 fF, +15.1 % (limit 15 %), too far" \
    $check "$scratch/rise_past.txt" $liberty
expect_pass "rise capacitance 14.9 % above the Liberty's" prints "$scratch/rise_inside.txt" $liberty \
    "zh33_nand2_1 A input rise capacitance 4.30 fF, Liberty rise_capacitance 3.75 fF, +14.9 % (limit 15 %)"
expect_fail "fall capacitance 15.1 % below the Liberty's" \
    "zh33_buf_2 A input fall capacitance 2.72 fF, Liberty fall_capacitance 3.21 fF, -15.1 % (limit 15 %), too far" \
    $check "$scratch/fall_past.txt" $liberty
expect_pass "fall capacitance 14.9 % below the Liberty's" prints "$scratch/fall_inside.txt" $liberty \
    "zh33_buf_2 A input fall capacitance 2.73 fF, Liberty fall_capacitance 3.21 fF, -14.9 % (limit 15 %)"

# inputs that cannot be read
: > "$scratch/empty.txt"
sed 's/^\(tt_025C_3v30 zh33_buf_2_a_delay_input_rise_ps = \)207/\12O7/' $figures > "$scratch/garbled.txt"
sed 's/^\(tt_025C_3v30 zh33_nand2_1_a_capacitance_fall_ff = 3\.01140\)6/\1G/' $figures > "$scratch/garbled_capacitance.txt"
sed 's/0\.132777/0.13277B/' $liberty > "$scratch/garbled.lib"
sed 's/rise_capacitance : 0\.003970;/rise_capacitance : 0.0O3970;/' $liberty > "$scratch/garbled_capacitance.lib"
sed '/fall_capacitance : 0\.003206;/d' $liberty > "$scratch/no_fall_capacitance.lib"
grep -v zh33_nand2_1_b_capacitance_fall_ff $figures > "$scratch/short.txt"
grep -v zh33_buf_2_a_capacitance_rise_ff $figures > "$scratch/short_rise.txt"
sed 's/^\(tt_025C_3v30 zh33_nand2_1_b_capacitance\)_fall_ff /\1_ff /' $figures > "$scratch/old_name.txt"
sed 's/^tt_025C_3v30 zh33_buf_2_/tt_025C_3v30 zh33_inv_1_/' $figures > "$scratch/inverter.txt"
grep -v zh33_buf_2 $figures > "$scratch/nand2.txt"
sed 's/^tt_025C_3v30 /ss_125C_3v30 /' $figures > "$scratch/corner.txt"
sed '/cell (zh33_buf_2)/,$ { /cell_fall (delay_8x7) {/,/^                }/d }' $liberty > "$scratch/no_table.lib"
sed '/cell (zh33_buf_2)/,$ s/related_pin : "A"/related_pin : "B"/' $liberty > "$scratch/no_arc.lib"
expect_fail "missing Liberty" "none.lib cannot be read" $check $figures "$scratch/none.lib"
expect_fail "missing figures" "none.txt cannot be read" $check "$scratch/none.txt" $liberty
expect_fail "empty figures" "empty.txt holds no figures" $check "$scratch/empty.txt" $liberty
expect_fail "garbled number in the figures" "garbled.txt:14: cannot read 'tt_025C_3v30 zh33_buf_2_a_delay_input_rise_ps = 2O7.672000'" \
    $check "$scratch/garbled.txt" $liberty
expect_fail "garbled capacitance in the figures" "garbled_capacitance.txt:5: cannot read 'tt_025C_3v30 zh33_nand2_1_a_capacitance_fall_ff = 3.01140G'" \
    $check "$scratch/garbled_capacitance.txt" $liberty
expect_fail "garbled number in the Liberty" "zh33_nand2_1 Y timing from A cell_fall: '0.13277B' is not a number" $check $figures "$scratch/garbled.lib"
expect_fail "garbled rise_capacitance in the Liberty" "zh33_buf_2 A: '0.0O3970' is not a number" $check $figures "$scratch/garbled_capacitance.lib"
expect_fail "input without fall_capacitance in the Liberty" "zh33_buf_2 A has no fall_capacitance" $check $figures "$scratch/no_fall_capacitance.lib"
expect_fail "fall capacitance missing" "no zh33_nand2_1_b_capacitance_fall_ff" $check "$scratch/short.txt" $liberty
expect_fail "rise capacitance missing" "no zh33_buf_2_a_capacitance_rise_ff" $check "$scratch/short_rise.txt" $liberty
expect_fail "capacitance under the name of one figure for both edges" "unknown figure zh33_nand2_1_b_capacitance_ff" \
    $check "$scratch/old_name.txt" $liberty
expect_fail "cell missing from the Liberty" "performance_liberty.lib has no input zh33_inv_1 A" $check "$scratch/inverter.txt" $liberty
expect_fail "cell missing from the figures" "nand2.txt has no figures of zh33_buf_2 A" $check "$scratch/nand2.txt" $liberty
expect_fail "figures of another corner" "holds figures at ss_125C_3v30, $liberty is of tt_025C_3v30" \
    $check "$scratch/corner.txt" $liberty
expect_fail "arc without cell_fall" "zh33_buf_2 X timing from A has no single cell_fall" $check $figures "$scratch/no_table.lib"
expect_fail "input without an arc" "no_arc.lib has no arc from zh33_buf_2 A" $check $figures "$scratch/no_arc.lib"

# the listed miss of the twin's A fall delay, on a copy where zh33_nand2_1 stands in for the twin
sed 's/zh33_nand2_1/zh33_rnand2_c1y0_1/' $liberty > "$scratch/twin.lib"
twin_with() {  # file figure value
    sed "s/zh33_nand2_1/zh33_rnand2_c1y0_1/; s/^\(tt_025C_3v30 $2 = \).*\$/\1$3/" $figures > "$1"
}
twin_with "$scratch/twin_a_fall.txt" zh33_rnand2_c1y0_1_a_delay_input_fall_ps 130.000000
twin_with "$scratch/twin_b_fall.txt" zh33_rnand2_c1y0_1_b_delay_input_fall_ps 130.000000
twin_with "$scratch/twin_a_rise.txt" zh33_rnand2_c1y0_1_a_delay_input_rise_ps 230.000000
expect_pass "twin A fall delay 15.5 % fast is a listed miss and passes" sh -c "$check $scratch/twin_a_fall.txt $scratch/twin.lib > $scratch/twin.out &&
    grep -qx 'zh33_rnand2_c1y0_1 A input fall delay 130.0 ps, Liberty cell_rise 153.8 ps, -15.5 % (limit 10 %), too far, listed miss: z starts higher in the table than in the Liberty' $scratch/twin.out"
expect_fail "twin B fall delay 20.8 % fast is no listed miss" "zh33_rnand2_c1y0_1 B input fall delay 130.0 ps, .* too far$" \
    $check "$scratch/twin_b_fall.txt" "$scratch/twin.lib"
expect_fail "twin A rise delay 19.5 % slow is no listed miss" "zh33_rnand2_c1y0_1 A input rise delay 230.0 ps, .* too far$" \
    $check "$scratch/twin_a_rise.txt" "$scratch/twin.lib"

summary
