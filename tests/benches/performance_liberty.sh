#!/bin/sh
# the performance table's delays and input capacitances against the Liberty, on small fixtures
. tests/lib.sh

# performance_liberty.txt holds the lines of zh33_nand2_1 and zh33_buf_2 that "python3 benches/performance.py" printed
# on the extracted netlists at commit f33204e, the others deleted by hand. performance_liberty.lib is
# lib/zh33__tt_025C_3v30.lib cut down by hand to those two cells, without power, leakage, pg_pin and transition
# groups. there zh33_nand2_1 A has cell_fall 185.446 ps at 0.15 ns and 10 fF, from the points at 0.09 and 0.24 ns
# and 6 and 15 fF, so its limits are 166.90 ps and 203.99 ps.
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
    for line in "$@"; do
        if ! grep -qxF -- "$line" "$scratch/out"; then
            printf 'no line "%s" in:\n' "$line"
            cat "$scratch/out"
            return 1
        fi
    done
    ! grep 'too far\|crossed fits better' "$scratch/out"
}

# agreeing figures
expect_pass "figures of the session agree with the Liberty" prints $figures $liberty \
    "zh33_nand2_1 A input rise delay 185.6 ps, Liberty cell_fall 185.4 ps, +0.1 % (limit 10 %)" \
    "zh33_nand2_1 A input fall delay 158.9 ps, Liberty cell_rise 157.8 ps, +0.7 % (limit 10 %)" \
    "zh33_nand2_1 B input capacitance 4.20 fF, Liberty capacitance 4.19 fF, +0.2 % (limit 15 %)" \
    "zh33_nand2_1 B edges 0.7 ps off as paired, 29.1 ps off crossed" \
    "zh33_buf_2 A input rise delay 204.3 ps, Liberty cell_rise 202.4 ps, +0.9 % (limit 10 %)" \
    "zh33_buf_2 A input fall delay 223.7 ps, Liberty cell_fall 222.6 ps, +0.5 % (limit 10 %)"
expect_pass "twelve comparisons" test "$(grep -c '^zh33_' "$scratch/out")" -eq 12

# swapped edges and senses
with "$scratch/nand2_a.txt" zh33_nand2_1_a_delay_input_rise_ps 158.902000 zh33_nand2_1_a_delay_input_fall_ps 185.574000
with "$scratch/nand2_b.txt" zh33_nand2_1_b_delay_input_rise_ps 167.479000 zh33_nand2_1_b_delay_input_fall_ps 181.947000
with "$scratch/buf.txt" zh33_buf_2_a_delay_input_rise_ps 223.714000 zh33_buf_2_a_delay_input_fall_ps 204.338000
sed '/cell (zh33_buf_2)/,$ s/positive_unate/negative_unate/' $liberty > "$scratch/sense.lib"
expect_fail "NAND2 A with rise and fall swapped" "zh33_nand2_1 A input rise delay 158.9 ps, Liberty cell_fall 185.4 ps, -14.3 % (limit 10 %), too far" \
    $check "$scratch/nand2_a.txt" $liberty
expect_fail "NAND2 B with rise and fall swapped, each within 10 %" "zh33_nand2_1 B edges 29.1 ps off as paired, 0.7 ps off crossed, crossed fits better" \
    $check "$scratch/nand2_b.txt" $liberty
expect_fail "buffer with rise and fall swapped" "zh33_buf_2 A edges 39.5 ps off as paired, 3.1 ps off crossed, crossed fits better" \
    $check "$scratch/buf.txt" $liberty
expect_fail "buffer given as inverting in the Liberty" "zh33_buf_2 A input rise delay 204.3 ps, Liberty cell_fall 222.6 ps" \
    $check $figures "$scratch/sense.lib"

# factors of 2 and the limits
with "$scratch/double.txt" zh33_nand2_1_b_delay_input_fall_ps 334.958000
with "$scratch/half.txt" zh33_buf_2_a_delay_input_rise_ps 102.169000
with "$scratch/past.txt" zh33_nand2_1_a_delay_input_rise_ps 204.200000
with "$scratch/inside.txt" zh33_nand2_1_a_delay_input_rise_ps 203.800000
with "$scratch/low.txt" zh33_nand2_1_a_delay_input_rise_ps 166.700000
with "$scratch/capacitance.txt" zh33_nand2_1_b_capacitance_ff 8.390970
expect_fail "delay twice the Liberty's" "zh33_nand2_1 B input fall delay 335.0 ps, Liberty cell_rise 167.1 ps, +100.5 % (limit 10 %), too far" \
    $check "$scratch/double.txt" $liberty
expect_fail "delay half the Liberty's" "zh33_buf_2 A input rise delay 102.2 ps, Liberty cell_rise 202.4 ps, -49.5 % (limit 10 %), too far" \
    $check "$scratch/half.txt" $liberty
expect_fail "delay 10.1 % above the Liberty's" "zh33_nand2_1 A input rise delay 204.2 ps, Liberty cell_fall 185.4 ps, +10.1 % (limit 10 %), too far" \
    $check "$scratch/past.txt" $liberty
expect_pass "delay 9.9 % above the Liberty's" prints "$scratch/inside.txt" $liberty \
    "zh33_nand2_1 A input rise delay 203.8 ps, Liberty cell_fall 185.4 ps, +9.9 % (limit 10 %)"
expect_fail "delay 10.1 % below the Liberty's" "zh33_nand2_1 A input rise delay 166.7 ps, Liberty cell_fall 185.4 ps, -10.1 % (limit 10 %), too far" \
    $check "$scratch/low.txt" $liberty
expect_fail "input capacitance twice the Liberty's" "zh33_nand2_1 B input capacitance 8.39 fF, Liberty capacitance 4.19 fF, +100.5 % (limit 15 %), too far" \
    $check "$scratch/capacitance.txt" $liberty

# inputs that cannot be read
: > "$scratch/empty.txt"
sed 's/^\(tt_025C_3v30 zh33_buf_2_a_delay_input_rise_ps = \)204/\12O4/' $figures > "$scratch/garbled.txt"
sed 's/0\.129378/0.12937B/' $liberty > "$scratch/garbled.lib"
grep -v zh33_nand2_1_b_capacitance_ff $figures > "$scratch/short.txt"
sed 's/^tt_025C_3v30 zh33_buf_2_/tt_025C_3v30 zh33_inv_1_/' $figures > "$scratch/inverter.txt"
grep -v zh33_buf_2 $figures > "$scratch/nand2.txt"
sed 's/^tt_025C_3v30 /ss_125C_3v30 /' $figures > "$scratch/corner.txt"
sed '/cell (zh33_buf_2)/,$ { /cell_fall (delay_8x7) {/,/^                }/d }' $liberty > "$scratch/no_table.lib"
sed '/cell (zh33_buf_2)/,$ s/related_pin : "A"/related_pin : "B"/' $liberty > "$scratch/no_arc.lib"
expect_fail "missing Liberty" "none.lib cannot be read" $check $figures "$scratch/none.lib"
expect_fail "missing figures" "none.txt cannot be read" $check "$scratch/none.txt" $liberty
expect_fail "empty figures" "empty.txt holds no figures" $check "$scratch/empty.txt" $liberty
expect_fail "garbled number in the figures" "garbled.txt:11: cannot read 'tt_025C_3v30 zh33_buf_2_a_delay_input_rise_ps = 2O4.338000'" \
    $check "$scratch/garbled.txt" $liberty
expect_fail "garbled number in the Liberty" "zh33_nand2_1 Y timing from A cell_fall: '0.12937B' is not a number" $check $figures "$scratch/garbled.lib"
expect_fail "figure missing" "no zh33_nand2_1_b_capacitance_ff" $check "$scratch/short.txt" $liberty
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
expect_pass "twin A fall delay 17.6 % fast is a listed miss and passes" sh -c "$check $scratch/twin_a_fall.txt $scratch/twin.lib > $scratch/twin.out &&
    grep -qx 'zh33_rnand2_c1y0_1 A input fall delay 130.0 ps, Liberty cell_rise 157.8 ps, -17.6 % (limit 10 %), too far, listed miss: z starts higher in the table than in the Liberty' $scratch/twin.out"
expect_fail "twin B fall delay 17.6 % fast is no listed miss" "zh33_rnand2_c1y0_1 B input fall delay 130.0 ps, .* too far$" \
    $check "$scratch/twin_b_fall.txt" "$scratch/twin.lib"
expect_fail "twin A rise delay 24 % slow is no listed miss" "zh33_rnand2_c1y0_1 A input rise delay 230.0 ps, .* too far$" \
    $check "$scratch/twin_a_rise.txt" "$scratch/twin.lib"

summary
