#!/bin/sh
# threshold extraction and the threshold study's table, on synthetic sweeps
. tests/lib.sh

extract="python3 benches/thresholds.py --vdd 3.3"
limits=signoff/zh33.limits.toml
up=tests/cases/thresholds_up.txt
down=tests/cases/thresholds_down.txt

# a 1 mV DC sweep of one output, which falls through VPWR/2 at the level (V) as the input rises
sweep() {  # file up|down vector level
    awk -v direction="$2" -v vector="$3" -v level="$4" 'BEGIN {
        printf " %-16s %-16s\n", "v-sweep", vector
        for (k = 0; k <= 3300; k++) {
            x = (direction == "up" ? k : 3300 - k) / 1000
            printf " %.8e  %.8e \n", x, (x < level ? 3.3 : 0)
        }
    }' > "$1"
}

# the study's eight sweeps of one corner: VT+ and VT- of the inverter, the Schmitt inverter, NAND2 A and NAND2 B
sweeps() {  # folder corner inv+ inv- schmitt+ schmitt- a+ a- b+ b-
    folder=$1 corner=$2
    shift 2
    mkdir -p "$folder"
    for pair in inv:inv_y schmitt_inv:schmitt_y schmitt_nand2_a:nand2_a_y schmitt_nand2_b:nand2_b_y; do
        sweep "$folder/${corner}_${pair%%:*}_up.txt" up "v(${pair#*:})" "$1"
        sweep "$folder/${corner}_${pair%%:*}_down.txt" down "v(${pair#*:})" "$2"
        shift 2
    done
}

nominal="1.5105 1.5095 2.0905 1.1105 2.2105 1.0905 2.2305 1.1305"

# limit of a locked spec row, by its figure
limit() {  # figure min|max
    python3 -c 'import sys, tomllib
rows = tomllib.load(open(sys.argv[1], "rb"))["spec"]
print(next(row[sys.argv[3]] for row in rows if row["figure"] == "thresholds." + sys.argv[2] and sys.argv[3] in row))' \
        "$limits" "$1" "$2"
}

add() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f", a + b }'
}

has_figures() {  # folder line...
    out=$($extract sweep "$1"/*.txt) || return 1
    shift
    for line in "$@"; do
        if ! printf '%s\n' "$out" | grep -qx -- "$line"; then
            printf 'no line "%s" in:\n%s\n' "$line" "$out"
            return 1
        fi
    done
}

# figures, the NAND2 at its worse input
cat > "$scratch/expected.txt" <<EOF
inv_vt_rise_v = 1.510000
inv_vt_fall_v = 1.510000
inv_hysteresis_v = 0.000000
schmitt_inv_vt_rise_v = 2.090000
schmitt_inv_vt_fall_v = 1.110000
schmitt_inv_hysteresis_v = 0.980000
schmitt_nand2_vt_rise_v = 2.230000
schmitt_nand2_vt_fall_v = 1.090000
schmitt_nand2_hysteresis_v = 1.100000
schmitt_nand2_a_vt_rise_v = 2.210000
schmitt_nand2_a_vt_fall_v = 1.090000
schmitt_nand2_a_hysteresis_v = 1.120000
schmitt_nand2_b_vt_rise_v = 2.230000
schmitt_nand2_b_vt_fall_v = 1.130000
schmitt_nand2_b_hysteresis_v = 1.100000
EOF
expect_pass "DC sweeps up and down give every figure" sh -c "$extract sweep $up $down | diff - $scratch/expected.txt"
expect_pass "the sweeps in the other order give the same" sh -c "$extract sweep $down $up | diff - $scratch/expected.txt"
expect_pass "a ramp split at its peak gives the same" \
    sh -c "$extract ramp tests/cases/thresholds_ramp.txt | diff - $scratch/expected.txt"
# ngspice writes two points at one input value at a breakpoint
awk '{ print } $2 == "2.08000000e+00" || $2 == "1.14000000e+00" { $1 = sprintf("%.8e", $1 + 5e-7); print }' \
    tests/cases/thresholds_ramp.txt > "$scratch/ramp_held.txt"
expect_pass "a ramp that holds 2.08 V up and 1.14 V down for two samples gives the same" \
    sh -c "$extract ramp $scratch/ramp_held.txt | diff - $scratch/expected.txt"

# broken sweeps and ramps
sed 's/2.08000000e+00/2.08000000e+0O/' $up > "$scratch/garbled.txt"
sed '5s/ [^ ]* *$//' $up > "$scratch/short_row.txt"
sed '1s/v(nand2_b_y)/v(nand2_c_y)/' $up > "$scratch/no_vector.txt"
sed 1d $up > "$scratch/no_header.txt"
sed 's/^ 1.00000000e+00 / 1.60000000e+00 /' $up > "$scratch/turns_back.txt"
awk 'NR > 1 { $3 = "3.30000000e+00" } 1' $up > "$scratch/no_crossing.txt"
awk 'NR > 1 && $1 + 0 > 2.15 { $3 = "3.30000000e+00" } 1' $up > "$scratch/two_crossings.txt"
awk 'NR > 1 { $3 = sprintf("%.8e", 3.3 - $3) } 1' $up > "$scratch/wrong_sense.txt"
head -n 13 tests/cases/thresholds_ramp.txt > "$scratch/ramp_up_only.txt"
sed '1s/v(in)/v(a)/' tests/cases/thresholds_ramp.txt > "$scratch/ramp_no_input.txt"

expect_fail "missing sweep" "none.txt cannot be read" no_figure $extract sweep "$scratch/none.txt" $down
expect_fail "empty sweep" "thresholds_empty.txt is empty" no_figure $extract sweep tests/cases/thresholds_empty.txt $down
expect_fail "garbled number" "garbled.txt:7: garbled number '2.08000000e+0O'" no_figure $extract sweep "$scratch/garbled.txt" $down
expect_fail "row with a value missing" "short_row.txt:5: 4 values where the header names 5 vectors" \
    no_figure $extract sweep "$scratch/short_row.txt" $down
expect_fail "vector missing" "0 upward sweeps of v(nand2_b_y)" no_figure $extract sweep "$scratch/no_vector.txt" $down
expect_fail "no header line" "no header of vector names" no_figure $extract sweep "$scratch/no_header.txt" $down
expect_fail "input turning back" "upward input turns back" no_figure $extract sweep "$scratch/turns_back.txt" $down
expect_fail "no crossing" "schmitt_inv v(schmitt_y): the output never crosses 1.65 V on the upward input" \
    no_figure $extract sweep "$scratch/no_crossing.txt" $down
expect_fail "two crossings" "the output crosses 1.65 V 2 times on the upward input (at 2.0900, 2.1500 V)" \
    no_figure $extract sweep "$scratch/two_crossings.txt" $down
expect_fail "crossing in the wrong sense" "the output rises through 1.65 V on the upward input, the wrong sense" \
    no_figure $extract sweep "$scratch/wrong_sense.txt" $down
expect_fail "two upward sweeps" "2 upward sweeps of v(inv_y)" no_figure $extract sweep $up $up
expect_fail "a transient given as a sweep" "not a DC sweep of a voltage source" \
    no_figure $extract sweep tests/cases/thresholds_ramp.txt $down
expect_fail "ramp that never comes down" "peaks at its last sample" no_figure $extract ramp "$scratch/ramp_up_only.txt"
expect_fail "ramp without v(in)" "has no vector v(in)" no_figure $extract ramp "$scratch/ramp_no_input.txt"

# just past and just inside each limit, judged against the locked rows
for case in schmitt_inv_vt_rise_v:max:3 schmitt_nand2_vt_rise_v:max:7 \
            schmitt_inv_vt_fall_v:min:4 schmitt_nand2_vt_fall_v:min:6; do
    figure=${case%%:*} side=$(echo "$case" | cut -d: -f2) place=${case##*:}
    bar=$(limit "$figure" "$side")
    for where in past inside; do
        if [ "$side:$where" = max:past ] || [ "$side:$where" = min:inside ]; then
            level=$(add "$bar" 0.0005)
        else
            level=$(add "$bar" -0.0005)
        fi
        levels=$(echo $nominal | awk -v place="$place" -v level="$level" '{ $place = level } 1')
        sweeps "$scratch/$figure.$where" tt_025C_3v30 $levels
        if [ "$where" = past ]; then
            expect_fail "$figure at $level, just past $bar" "${figure%_v}: $figure = $level[0-9]* V is" \
                $extract --limits $limits sweep "$scratch/$figure.$where"/*.txt
        else
            expect_pass "$figure at $level, just inside $bar" $extract --limits $limits sweep "$scratch/$figure.$where"/*.txt
        fi
    done
done

# hysteresis 1 mV past and inside, from the rising threshold down
for case in schmitt_inv_hysteresis_v:3 schmitt_nand2_hysteresis_v:7 inv_hysteresis_v:1; do
    figure=${case%%:*} place=${case##*:}
    side=min
    [ "$figure" = inv_hysteresis_v ] && side=max
    bar=$(limit "$figure" "$side")
    rise=$(echo $nominal | awk -v place="$place" '{ print $place }')
    for where in past inside; do
        if [ "$side:$where" = min:past ] || [ "$side:$where" = max:inside ]; then
            fall=$(add "$rise" "$(add -"$bar" 0.001)")
        else
            fall=$(add "$rise" "$(add -"$bar" -0.001)")
        fi
        levels=$(echo $nominal | awk -v place=$((place + 1)) -v level="$fall" '{ $place = level } 1')
        sweeps "$scratch/$figure.$where" tt_025C_3v30 $levels
        if [ "$where" = past ]; then
            expect_fail "$figure of $rise - $fall, just past $bar" "${figure%_v}: $figure = .* V is" \
                $extract --limits $limits sweep "$scratch/$figure.$where"/*.txt
        else
            expect_pass "$figure of $rise - $fall, just inside $bar" $extract --limits $limits sweep "$scratch/$figure.$where"/*.txt
        fi
    done
done

# the NAND2's worse input, each way round
sweeps "$scratch/a_narrow" tt_025C_3v30 1.5105 1.5095 2.0905 1.1105 2.3005 1.5005 2.1005 1.1005
expect_pass "NAND2 A narrower and higher, B lower" has_figures "$scratch/a_narrow" \
    "schmitt_nand2_vt_rise_v = 2.300500" "schmitt_nand2_vt_fall_v = 1.100500" "schmitt_nand2_hysteresis_v = 0.800000"
sweeps "$scratch/b_narrow" tt_025C_3v30 1.5105 1.5095 2.0905 1.1105 2.1005 1.1005 2.3005 1.5005
expect_pass "NAND2 B narrower and higher, A lower" has_figures "$scratch/b_narrow" \
    "schmitt_nand2_vt_rise_v = 2.300500" "schmitt_nand2_vt_fall_v = 1.100500" "schmitt_nand2_hysteresis_v = 0.800000"
sweeps "$scratch/a_wide" tt_025C_3v30 1.5105 1.5095 2.0905 1.1105 2.3005 1.0005 2.1005 1.2005
expect_pass "NAND2 A higher and lower, B narrower" has_figures "$scratch/a_wide" \
    "schmitt_nand2_vt_rise_v = 2.300500" "schmitt_nand2_vt_fall_v = 1.000500" "schmitt_nand2_hysteresis_v = 0.900000"
sweeps "$scratch/b_wide" tt_025C_3v30 1.5105 1.5095 2.0905 1.1105 2.1005 1.2005 2.3005 1.0005
expect_pass "NAND2 B higher and lower, A narrower" has_figures "$scratch/b_wide" \
    "schmitt_nand2_vt_rise_v = 2.300500" "schmitt_nand2_vt_fall_v = 1.000500" "schmitt_nand2_hysteresis_v = 0.900000"

# the study's table and its judgement, from sweeps of every corner
corners=$(python3 -c 'import sys, tomllib; print(" ".join(c["name"] for c in tomllib.load(open(sys.argv[1], "rb"))["corner"]))' $limits)
study="python3 benches/threshold_study.py --limits $limits --netlists cells"
for corner in $corners; do
    sweeps "$scratch/study" "$corner" $nominal
done
expect_pass "study of five corners" $study --waves "$scratch/study" --work "$scratch/study_work"
expect_pass "study table has a row for each cell, input and corner" \
    test "$(grep -c '^   \* - zh33_' "$scratch/study_work/table.rst")" -eq 20

printf '%s\n' "Thresholds" "==========" "" \
    ".. generated by benches/threshold_study.py, do not edit by hand: make datasheet writes it again" \
    ".. end of the generated thresholds table" "" "Other text" > "$scratch/pristine.rst"
cp "$scratch/pristine.rst" "$scratch/datasheet.rst"
cp "$scratch/pristine.rst" "$scratch/datasheet_before.rst"
expect_pass "study writes its table into the datasheet" \
    $study --waves "$scratch/study" --work "$scratch/study_work" --datasheet "$scratch/datasheet.rst"
sed -n '/^\.\. generated by benches/,/^\.\. end of the generated/p' "$scratch/datasheet.rst" | sed '1d;$d' | grep -v -e '^$' -e '^Made with ' > "$scratch/block.txt"
expect_pass "datasheet block equals the table" sh -c "grep -v '^\$' $scratch/study_work/table.rst | diff - $scratch/block.txt"
expect_pass "datasheet keeps the text around the block" sh -c "tail -n 2 $scratch/datasheet.rst | grep -qx 'Other text'"
expect_pass "study written twice gives the same datasheet" sh -c \
    "cp $scratch/datasheet.rst $scratch/once.rst && $study --waves $scratch/study --work $scratch/study_work --datasheet $scratch/datasheet.rst > /dev/null && cmp $scratch/once.rst $scratch/datasheet.rst"

last=$(echo $corners | awk '{ print $NF }')
sweeps "$scratch/study" "$last" 1.5105 1.5095 "$(add "$(limit schmitt_inv_vt_rise_v max)" 0.0005)" 1.1105 2.2105 1.0905 2.2305 1.1305
expect_fail "study with one corner past a limit" "$last: schmitt_inv_vt_rise: schmitt_inv_vt_rise_v = .* V is above" \
    $study --waves "$scratch/study" --work "$scratch/study_work" --datasheet "$scratch/datasheet_before.rst"
expect_pass "datasheet untouched by a study outside the limits" cmp "$scratch/pristine.rst" "$scratch/datasheet_before.rst"
rm "$scratch/study/${last}_inv_down.txt"
expect_fail "study with a sweep missing" "${last}_inv_down.txt cannot be read" \
    $study --waves "$scratch/study" --work "$scratch/study_work"
sweeps "$scratch/study" "$last" $nominal
echo "Thresholds" > "$scratch/no_markers.rst"
expect_fail "datasheet without markers" "needs exactly one pair of marker lines" \
    $study --waves "$scratch/study" --work "$scratch/study_work" --datasheet "$scratch/no_markers.rst"
expect_fail "study of a netlist folder without the cells" "no netlist for zh33_inv_1" \
    python3 benches/threshold_study.py --limits $limits --netlists "$scratch/none" --work "$scratch/study_none"

# --corners and --against: the committed table's rows of the corners run, the others named and left alone
first=$(echo $corners | awk '{ print $1 }')
expect_fail "study at a corner the limits file lacks" "has no corner nokit_025C" \
    no_figure $study --corners "$first,nokit_025C" --waves "$scratch/study" --work "$scratch/study_work"
expect_fail "study with a corner named twice" "the corner $first is named twice" \
    no_figure $study --corners "$first,$last,$first" --waves "$scratch/study" --work "$scratch/study_work"
expect_fail "study of two corners into the datasheet" "writes the whole table, which needs every corner" \
    $study --corners "$first,$last" --waves "$scratch/study" --work "$scratch/study_work" --datasheet "$scratch/once.rst"
expect_pass "datasheet untouched by a study of two corners" cmp "$scratch/once.rst" "$scratch/datasheet.rst"

# the committed table of five corners, each corner's rows told apart by the plain inverter's threshold
index=0
for corner in $corners; do
    index=$((index + 1))
    level=$(add 1.5005 "${index}e-2")
    sweeps "$scratch/marked" "$corner" "$level" "$level" 2.0905 1.1105 2.2105 1.0905 2.2305 1.1305
done
cp "$scratch/pristine.rst" "$scratch/marked.rst"
$study --waves "$scratch/marked" --work "$scratch/marked_work" --datasheet "$scratch/marked.rst" > /dev/null
subset="$first,$last"
held_rows() {  # datasheet
    out=$($study --corners "$subset" --waves "$scratch/marked" --work "$scratch/subset_work" --against "$1") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -qx "threshold_study: the table in $1 equals this run at $first, $last" &&
    printf '%s\n' "$out" | grep -qx "threshold_study: not run here, so not compared: corners $(echo $corners | cut -d ' ' -f 2-4 | sed 's/ /, /g')" &&
    test "$(grep -c '^     - [a-z]*_[0-9n]*C_' "$scratch/subset_work/table.rst")" -eq 8 || { echo "$out"; return 1; }
}
expect_pass "table of two corners against the committed one of five" held_rows "$scratch/marked.rst"

# VT+ of the corner's first row set to 9.999, the study run against it; a table left as it was passes
changed() {  # corner
    awk -v corner="$1" '!done && $0 == "     - " corner { mark = 1; print; next }
        mark { $0 = "     - 9.999"; mark = 0; done = 1 } 1' "$scratch/marked.rst" > "$scratch/changed.rst"
    cmp -s "$scratch/marked.rst" "$scratch/changed.rst" && { echo "no row of $1 to change"; return 0; }
    $study --corners "$subset" --waves "$scratch/marked" --work "$scratch/subset_work" --against "$scratch/changed.rst"
}
expect_pass "committed row of a corner not run, changed, is left alone" changed "$(echo $corners | cut -d ' ' -f 3)"
expect_fail "committed row of a corner run, changed" "differs from this run at $first, $last" changed "$last"

# the last corner's row of the Schmitt inverter taken out of the committed table
awk -v corner="$last" '
    /^   \* - / { flush(); held = $0 "\n"; inrow = 1; next }
    inrow && /^     - / { held = held $0 "\n"; if ($0 == "     - " corner) hit = 1; next }
    { flush(); print }
    function flush() { if (inrow && !(hit && held ~ /zh33_schmitt_inv_1/)) printf "%s", held; held = ""; inrow = 0; hit = 0 }
    END { flush() }' "$scratch/marked.rst" > "$scratch/row_missing.rst"
expect_pass "the committed table lost exactly one row" \
    test "$(grep -c '^   \* - ' "$scratch/row_missing.rst")" -eq $(($(grep -c '^   \* - ' "$scratch/marked.rst") - 1))
expect_fail "committed table without a row of a corner run" "table 1 has 7 rows of these corners in .*, 8 in this run" \
    $study --corners "$subset" --waves "$scratch/marked" --work "$scratch/subset_work" --against "$scratch/row_missing.rst"
expect_fail "committed table without its markers" "needs exactly one pair of marker lines" \
    $study --corners "$subset" --waves "$scratch/marked" --work "$scratch/subset_work" --against "$scratch/no_markers.rst"
sed 's/^     - A (B high)$/   - A (B high)/' "$scratch/marked.rst" > "$scratch/garbled_table.rst"
expect_fail "committed table with a garbled line" "cannot read the table line '   - A (B high)'" \
    $study --corners "$subset" --waves "$scratch/marked" --work "$scratch/subset_work" --against "$scratch/garbled_table.rst"

summary
