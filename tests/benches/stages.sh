#!/bin/sh
# the stage table's readers, limit and writer, on the lead bench's session log and an OpenSTA report
. tests/lib.sh

# stages_sta.txt is the OpenSTA output of "python3 benches/stages.py" on the committed reinforced netlist and
# lib/zh33__tt_025C_3v30.lib of commit 589fdc2, and lead_good.log the lead bench's session log on the extracted cells
good=tests/cases/lead_good.log
sta=tests/cases/stages_sta.txt
stages="python3 benches/stages.py --work $scratch/work"

# a log with figure lines given new values
with() {  # file measure value [measure value]
    file=$1
    shift
    cp $good "$file"
    while [ $# -ge 2 ]; do
        sed -i "s/^lead: $1 = .*\$/lead: $1 = $2/" "$file"
        shift 2
    done
}

# runs on a log and an OpenSTA report, which must exit 0 and print each line
prints() {  # log report line...
    log=$1 report=$2
    shift 2
    $stages --log "$log" --sta "$report" > "$scratch/out" 2>&1 || { cat "$scratch/out"; return 1; }
    for line in "$@"; do
        if ! grep -qxF -- "$line" "$scratch/out"; then
            printf 'no line "%s" in:\n' "$line"
            cat "$scratch/out"
            return 1
        fi
    done
}

# the committed run
expect_pass "good log and report: every stage of the four paths" prints $good $sta \
    "stage: core/_64_ ctrl word[2].in_b/Y rise: OpenSTA 0.8095 ns, ngspice 0.8034 ns, +0.8 %, slew OpenSTA 0.3019 ns, ngspice 0.3069 ns, -1.6 %, met" \
    "stage: core/_64_ ctrl core/_45_/Y fall: OpenSTA 0.0873 ns, ngspice 0.0859 ns, +1.6 %, slew OpenSTA 0.0917 ns, ngspice 0.0944 ns, -2.9 %, met" \
    "stage: core/_64_ data core/_51_/Y rise: OpenSTA 0.1979 ns, ngspice 0.2087 ns, -5.2 %, slew OpenSTA 0.1504 ns, ngspice 0.1940 ns, -22.5 %, over" \
    "stage: core/_66_ data core/_59_/Y fall: OpenSTA 0.1538 ns, ngspice 0.1516 ns, +1.4 %, slew OpenSTA 0.1530 ns, ngspice 0.1776 ns, -13.9 %, met" \
    "stages: 10 of 11 stages within 5% of ngspice in delay"
expect_pass "table with a row a stage" sh -c "test \$(grep -c '^   \* - core/' $scratch/work/table.rst) -eq 11"

# 0.1 % past and inside 5 % of 0.0873 ns over ngspice, and of 0.1979 ns under it
with "$scratch/over_past.log" core_64_ctrl_2_cross 2.386487E-09
with "$scratch/over_inside.log" core_64_ctrl_2_cross 2.3865187E-09
with "$scratch/under_past.log" core_64_data_2_cross 2.3972396E-09
with "$scratch/under_inside.log" core_64_data_2_cross 2.3971519E-09
expect_pass "OpenSTA 5.02 % over ngspice" prints "$scratch/over_past.log" $sta \
    "stage: core/_64_ ctrl core/_45_/Y fall: OpenSTA 0.0873 ns, ngspice 0.0831 ns, +5.0 %, slew OpenSTA 0.0917 ns, ngspice 0.0944 ns, -2.9 %, over"
expect_pass "OpenSTA 4.98 % over ngspice" prints "$scratch/over_inside.log" $sta \
    "stage: core/_64_ ctrl core/_45_/Y fall: OpenSTA 0.0873 ns, ngspice 0.0832 ns, +5.0 %, slew OpenSTA 0.0917 ns, ngspice 0.0944 ns, -2.9 %, met"
expect_pass "OpenSTA 5.02 % under ngspice" prints "$scratch/under_past.log" $sta \
    "stage: core/_64_ data core/_51_/Y rise: OpenSTA 0.1979 ns, ngspice 0.2084 ns, -5.0 %, slew OpenSTA 0.1504 ns, ngspice 0.1940 ns, -22.5 %, over"
expect_pass "OpenSTA 4.98 % under ngspice" prints "$scratch/under_inside.log" $sta \
    "stage: core/_64_ data core/_51_/Y rise: OpenSTA 0.1979 ns, ngspice 0.2083 ns, -5.0 %, slew OpenSTA 0.1504 ns, ngspice 0.1940 ns, -22.5 %, met" \
    "stages: 11 of 11 stages within 5% of ngspice in delay"

# logs and reports that cannot be read
grep -v '^lead: core_64_data_3_slew' $good > "$scratch/no_slew.log"
with "$scratch/flat.log" core_64_data_3_slew 0
sed '/^end of paths$/d' $sta > "$scratch/unended.txt"
sed '/^path core\/_66_ data$/,$ { /core\/_66_\/A (/d }' $sta > "$scratch/short_path.txt"
sed 's/^path core\/_66_ data$/path core\/_66_ other/' $sta > "$scratch/no_section.txt"
sed 's/^   0.1685    0.1439    1.0407 ^ core\/_47_\/Y/   0.1439    0.1685    1.0407 ^ core\/_47_\/Y/' $sta > "$scratch/columns.txt"
sed 's/core\/_51_\/B (zh33_nand2_1)/core\/_51_\/A (zh33_nand2_1)/' $sta > "$scratch/other_pin.txt"
expect_fail "OpenSTA output missing" "none.txt cannot be read" $stages --log $good --sta "$scratch/none.txt"
expect_fail "OpenSTA output cut short" "ends without the line 'end of paths'" $stages --log $good --sta "$scratch/unended.txt"
expect_fail "a path that stops short of its gate" "does not reach core/_66_/A" $stages --log $good --sta "$scratch/short_path.txt"
expect_fail "a path OpenSTA did not report" "OpenSTA reports no path of the core/_66_ data edge" \
    $stages --log $good --sta "$scratch/no_section.txt"
expect_fail "slew and delay columns swapped" "reaches core/_47_/Y at 1.0407 ns, not 0.8968 + 0.1685 ns" \
    $stages --log $good --sta "$scratch/columns.txt"
expect_fail "a path through another pin" "OpenSTA's core/_64_ data path is .* core/_51_/A v" \
    $stages --log $good --sta "$scratch/other_pin.txt"
expect_fail "slew missing from the log" "no core_64_data_3_slew" $stages --log "$scratch/no_slew.log" --sta $sta
expect_fail "a slew of 0 in the log" "ngspice gives 0 ns, where a delay or slew above 0 is needed" \
    $stages --log "$scratch/flat.log" --sta $sta
expect_fail "log missing" "none.log cannot be read" $stages --log "$scratch/none.log" --sta $sta

# the table between the marker lines
printf '%s\n' "Stages" "" ".. generated by benches/stages.py, do not edit by hand: make lead-doc writes it again" \
    ".. end of the generated stage table" "" "After." > "$scratch/doc.rst"
expect_pass "table written into a document" $stages --log $good --sta $sta --doc "$scratch/doc.rst"
cp "$scratch/doc.rst" "$scratch/once.rst"
expect_pass "table written twice gives the same document" sh -c \
    "$stages --log $good --sta $sta --doc $scratch/doc.rst && diff $scratch/once.rst $scratch/doc.rst"
expect_pass "text around the markers kept" sh -c "head -n 2 $scratch/doc.rst | grep -qx Stages && tail -n 1 $scratch/doc.rst | grep -qx After."
echo "Stages" > "$scratch/no_markers.rst"
expect_fail "document without markers" "needs exactly one pair of marker lines" \
    $stages --log $good --sta $sta --doc "$scratch/no_markers.rst"

summary
