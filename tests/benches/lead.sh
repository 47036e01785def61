#!/bin/sh
# the enable lead bench's log reader, limits, report reader and path checks, on session logs and netlist copies
. tests/lib.sh

# lead_good.log is the log of "python3 benches/lead.py" on the extracted netlists, its listing of the operating
# point cut out. lead_never.log is the same log where ngspice never saw core/_14_ rise, its crossing and slew
# measures failed as ngspice words them. lead_report.txt is the invariant report of commit 763c3ab up to its
# chosen gates, whose leads were timed on that commit's Liberty. lead_report_trailing.txt is
# lead_report.txt with a row of core/_64_, at an enable lead of 0.100 ns, after a blank line below the list's notes.
good=tests/cases/lead_good.log
report=tests/cases/lead_report.txt
bench="python3 benches/lead.py --work $scratch/work"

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

# runs on a log and a report, which must exit 0 and print each line
prints() {  # log report line...
    log=$1 against=$2
    shift 2
    $bench --log "$log" --report "$against" > "$scratch/out" 2>&1 || { cat "$scratch/out"; return 1; }
    has_lines "$scratch/out" "$@" || return 1
    ! grep 'too far' "$scratch/out"
}

# figures of the good log
expect_pass "good log: arrivals, leads and comparisons" prints $good $report \
    "lead: core/_64_ ctrl path B[2] fall 0.0000, b_n[2] rise 0.8034, core/_06_ fall 0.8893, core/_08_ rise 1.0321 ns" \
    "lead: core/_64_ data path A[3] rise 0.0000, a_n[3] fall 0.6889, core/_12_ rise 0.8976, core/_13_ fall 0.9970, core/_14_ rise 1.2180 ns" \
    "core_64_ctrl_arrival_ns = 1.032120" "core_64_data_arrival_ns = 1.217980" "core_64_enable_lead_ns = 0.185860" \
    "core/_64_ enable lead at tt_025C_3v30: ngspice 0.1859 ns, OpenSTA 0.232 ns, -0.0461 ns (limit 0.0464 ns)" \
    "core_66_ctrl_arrival_ns = 0.785920" "core_66_data_arrival_ns = 1.079250" "core_66_enable_lead_ns = 0.293330" \
    "core/_66_ enable lead at tt_025C_3v30: ngspice 0.2933 ns, OpenSTA 0.325 ns, -0.0317 ns (limit 0.0650 ns)"
expect_pass "good log without a report: figures and no comparison" sh -c "$bench --log $good > $scratch/alone.txt &&
    grep -qx 'core_64_enable_lead_ns = 0.185860' $scratch/alone.txt && ! grep -q OpenSTA $scratch/alone.txt"

# a row shaped like a chosen gate's below the list
expect_pass "row of core/_64_ after the chosen gates' notes not read" prints $good tests/cases/lead_report_trailing.txt \
    "core/_64_ enable lead at tt_025C_3v30: ngspice 0.1859 ns, OpenSTA 0.232 ns, -0.0461 ns (limit 0.0464 ns)"

# just past and just inside 20 % of 0.232 ns (0.0464 ns), with the data late and with CTRL early
with "$scratch/low_past.log" core_64_data_4_cross 2.71762E-09
with "$scratch/low_inside.log" core_64_data_4_cross 2.71782E-09
with "$scratch/high_past.log" core_64_ctrl_3_cross 2.43948E-09
with "$scratch/high_inside.log" core_64_ctrl_3_cross 2.43968E-09
expect_fail "lead 0.0465 ns under the report's" \
    "core/_64_ enable lead at tt_025C_3v30: ngspice 0.1855 ns, OpenSTA 0.232 ns, -0.0465 ns (limit 0.0464 ns), too far" \
    $bench --log "$scratch/low_past.log" --report $report
expect_pass "lead 0.0463 ns under the report's" prints "$scratch/low_inside.log" $report \
    "core/_64_ enable lead at tt_025C_3v30: ngspice 0.1857 ns, OpenSTA 0.232 ns, -0.0463 ns (limit 0.0464 ns)"
expect_fail "lead 0.0465 ns over the report's" \
    "core/_64_ enable lead at tt_025C_3v30: ngspice 0.2785 ns, OpenSTA 0.232 ns, +0.0465 ns (limit 0.0464 ns), too far" \
    $bench --log "$scratch/high_past.log" --report $report
expect_pass "lead 0.0463 ns over the report's" prints "$scratch/high_inside.log" $report \
    "core/_64_ enable lead at tt_025C_3v30: ngspice 0.2783 ns, OpenSTA 0.232 ns, +0.0463 ns (limit 0.0464 ns)"
with "$scratch/twin_past.log" core_66_data_3_cross 2.54582E-09
expect_fail "core/_66_ lead 0.0651 ns under the report's" \
    "core/_66_ enable lead at tt_025C_3v30: ngspice 0.2599 ns, OpenSTA 0.325 ns, -0.0651 ns (limit 0.0650 ns), too far" \
    $bench --log "$scratch/twin_past.log" --report $report

# just past and just inside 30 ps, against a report lead of 0.100 ns whose 20 % is less
sed 's/^\(  core\/_64_ .* z3 unsat  *\)0\.232 /\10.100 /' $report > "$scratch/short.txt"
with "$scratch/abs_high_past.log" core_64_data_4_cross 2.66222E-09
with "$scratch/abs_high_inside.log" core_64_data_4_cross 2.66202E-09
with "$scratch/abs_low_past.log" core_64_data_4_cross 2.60202E-09
with "$scratch/abs_low_inside.log" core_64_data_4_cross 2.60222E-09
expect_fail "lead 0.0301 ns over a report's 0.100 ns" \
    "core/_64_ enable lead at tt_025C_3v30: ngspice 0.1301 ns, OpenSTA 0.100 ns, +0.0301 ns (limit 0.0300 ns), too far" \
    $bench --log "$scratch/abs_high_past.log" --report "$scratch/short.txt"
expect_pass "lead 0.0299 ns over a report's 0.100 ns" prints "$scratch/abs_high_inside.log" "$scratch/short.txt" \
    "core/_64_ enable lead at tt_025C_3v30: ngspice 0.1299 ns, OpenSTA 0.100 ns, +0.0299 ns (limit 0.0300 ns)"
expect_fail "lead 0.0301 ns under a report's 0.100 ns" \
    "core/_64_ enable lead at tt_025C_3v30: ngspice 0.0699 ns, OpenSTA 0.100 ns, -0.0301 ns (limit 0.0300 ns), too far" \
    $bench --log "$scratch/abs_low_past.log" --report "$scratch/short.txt"
expect_pass "lead 0.0299 ns under a report's 0.100 ns" prints "$scratch/abs_low_inside.log" "$scratch/short.txt" \
    "core/_64_ enable lead at tt_025C_3v30: ngspice 0.0701 ns, OpenSTA 0.100 ns, -0.0299 ns (limit 0.0300 ns)"

# logs that cannot be read or hold no full edge
: > "$scratch/empty.log"
sed 's/^\(lead: core_64_ctrl_3_cross = \)2\.5/\12.S/' $good > "$scratch/garbled.log"
grep -v '^lead: core_66_data_2_end' $good > "$scratch/short.log"
sed '/^lead: core_64_ctrl_1_start/p' $good > "$scratch/twice.log"
grep -v 'failed!$' tests/cases/lead_never.log > "$scratch/empty_value.log"
with "$scratch/partial.log" core_64_data_4_end 2.5
with "$scratch/early.log" core_66_data_3_cross 1.4E-09
with "$scratch/slow_input.log" core_64_ctrl_0_slew 1.66667E-09
expect_fail "missing log" "none.log cannot be read" no_figure $bench --log "$scratch/none.log"
expect_fail "empty log" "empty.log holds no figures" no_figure $bench --log "$scratch/empty.log"
expect_fail "garbled number" "garbled.log:.*: cannot read 'lead: core_64_ctrl_3_cross = 2.S3212E-09'" \
    no_figure $bench --log "$scratch/garbled.log"
expect_fail "figure missing" "short.log: no core_66_data_2_end" no_figure $bench --log "$scratch/short.log"
expect_fail "figure given twice" "twice.log:.*: core_64_ctrl_1_start is given twice" no_figure $bench --log "$scratch/twice.log"
expect_fail "crossing that never happens" "lead_never.log:80: ngspice reports: meas tran core_64_data_4_cross .* failed!" \
    no_figure $bench --log tests/cases/lead_never.log
expect_fail "crossing without a value" "empty_value.log:.*: cannot read 'lead: core_64_data_4_cross ='" \
    no_figure $bench --log "$scratch/empty_value.log"
expect_fail "edge that stops at 2.5 V" "core/_64_ data path: core/_14_ goes from 0.000 V to 2.500 V, not a full rise" \
    no_figure $bench --log "$scratch/partial.log"
expect_fail "crossing before the launch" "core/_66_ data path: core/_21_ crosses half VPWR 0.1000 ns before the launch" \
    no_figure $bench --log "$scratch/early.log"
expect_fail "input ramp of 1 ns from rail to rail" "core/_64_ ctrl path: B\[2\] takes 1.6667 ns from 20% to 80%, not 1 ns" \
    no_figure $bench --log "$scratch/slow_input.log"

# reports that cannot be read or name another gate
grep -v '^  core/_64_ ' $report > "$scratch/no_gate.txt"
sed '/^  core\/_64_ /p' $report > "$scratch/gate_twice.txt"
sed 's/^\(  core\/_64_ .*\)core\/_08_ = 0/\1core\/_18_ = 0/' $report > "$scratch/other_ctrl.txt"
sed 's/^\(  core\/_64_ .* z3 unsat  *\)0\.232 /\10.2g2 /' $report > "$scratch/garbled_lead.txt"
sed 's/^\(  core\/_64_ .* z3 unsat  *\)0\.232 /\1/' $report > "$scratch/no_lead.txt"
sed 's/^liberty: .*/liberty: ss_125C_3v30 lib\/zh33__ss_125C_3v30.lib/' $report > "$scratch/other_corner.txt"
sed 's/^chosen gates (5)$/chosen (5)/' $report > "$scratch/no_list.txt"
sed 's/with 1 ns transitions/with 0.6 ns transitions/' $report > "$scratch/other_setting.txt"
sed 's/^\(  core\/_64_    \)c0y1/\1c1y0/' $report > "$scratch/other_kind.txt"
expect_fail "missing report" "none.txt cannot be read" no_figure $bench --log $good --report "$scratch/none.txt"
expect_fail "gate not chosen" "no_gate.txt lists core/_64_ 0 times among the chosen gates" \
    no_figure $bench --log $good --report "$scratch/no_gate.txt"
expect_fail "gate listed twice" "gate_twice.txt lists core/_64_ 2 times among the chosen gates" \
    no_figure $bench --log $good --report "$scratch/gate_twice.txt"
expect_fail "CTRL on another net" "other_ctrl.txt puts CTRL of core/_64_ on core/_18_, the bench on core/_08_" \
    no_figure $bench --log $good --report "$scratch/other_ctrl.txt"
expect_fail "garbled lead" "garbled_lead.txt: the enable lead '0.2g2' of core/_64_ is not a number" \
    no_figure $bench --log $good --report "$scratch/garbled_lead.txt"
expect_fail "lead missing" "no_lead.txt: cannot read 'core/_64_ " no_figure $bench --log $good --report "$scratch/no_lead.txt"
expect_fail "report of another corner" "other_corner.txt gives no leads at tt_025C_3v30, only at ss_125C_3v30" \
    no_figure $bench --log $good --report "$scratch/other_corner.txt"
expect_fail "report without chosen gates" "no_list.txt has no single list of chosen gates" \
    no_figure $bench --log $good --report "$scratch/no_list.txt"
expect_fail "report timed with another transition" \
    "other_setting.txt has no line 'timing: OpenSTA, inputs at 0 ns with 1 ns transitions, outputs loaded with 0.015 pF'" \
    no_figure $bench --log $good --report "$scratch/other_setting.txt"
expect_fail "report of another cell" "other_kind.txt gives core/_64_ as c1y0, block/netlist/comparator_reinforced.v as zh33_rnand2_c0y1_1" \
    $bench --paths --report "$scratch/other_kind.txt"

# the paths against the reinforced netlist, before any simulation
netlist=block/netlist/comparator_reinforced.v
expect_pass "paths of the committed netlist" sh -c "$bench --paths > $scratch/paths.txt &&
    grep -qxF 'core/_64_ ctrl: B[2] v word[2].in_b/A v word[2].in_b/Y ^ core/_45_/A ^ core/_45_/Y v core/_47_/A v core/_47_/Y ^ core/_64_/CTRL ^' $scratch/paths.txt &&
    test \$(grep -c ': ' $scratch/paths.txt) -eq 4"
sed '/zh33_rnand2_c0y1_1 _64_ (/,/);/ s/\.CTRL(_08_)/.CTRL(_18_)/' $netlist > "$scratch/ctrl.v"
sed '/zh33_nand2_1 _52_ (/,/);/ s/\.B(_12_)/.B(_19_)/' $netlist > "$scratch/rewired.v"
sed 's/zh33_nand2_1 _47_ (/zh33_nor2_1 _47_ (/' $netlist > "$scratch/nor.v"
sed 's/zh33_rnand2_c0y1_1 _64_ (/zh33_nand2_1 _64_ (/; /zh33_nand2_1 _64_ (/,/);/ { s/\.Y(_26_),/.Y(_26_)/; /\.CTRL(/d }' $netlist > "$scratch/plain.v"
expect_fail "CTRL moved" "core/_64_ CTRL is on core/_18_, not on core/_08_" $bench --paths --block "$scratch/ctrl.v"
expect_fail "path broken" "the core/_64_ data path has no gate from core/_12_ to core/_13_" $bench --paths --block "$scratch/rewired.v"
expect_fail "vector that does not switch the path" "the core/_64_ ctrl path vector takes core/_08_ from 0 to 0, not a rise" \
    $bench --paths --block "$scratch/nor.v"
expect_fail "gate left plain" "plain.v has no reinforced gate core/_64_" $bench --paths --block "$scratch/plain.v"

# the stage table of the paths: stages_sta.txt is the OpenSTA output of "python3 benches/stages.py" on the
# committed reinforced netlist and lib/zh33__tt_025C_3v30.lib of commit 589fdc2
sta=tests/cases/stages_sta.txt
stages="python3 benches/stages.py --work $scratch/stages"

# runs on a log and an OpenSTA report, which must exit 0 and print each line
staged() {  # log report line...
    log=$1 timed=$2
    shift 2
    $stages --log "$log" --sta "$timed" > "$scratch/out" 2>&1 || { cat "$scratch/out"; return 1; }
    has_lines "$scratch/out" "$@"
}

expect_pass "good log and report: every stage of the four paths" staged $good $sta \
    "stage: core/_64_ ctrl word[2].in_b/Y rise: OpenSTA 0.8095 ns, ngspice 0.8034 ns, +0.8 %, slew OpenSTA 0.3019 ns, ngspice 0.3069 ns, -1.6 %, met" \
    "stage: core/_64_ ctrl core/_45_/Y fall: OpenSTA 0.0873 ns, ngspice 0.0859 ns, +1.6 %, slew OpenSTA 0.0917 ns, ngspice 0.0944 ns, -2.9 %, met" \
    "stage: core/_64_ data core/_51_/Y rise: OpenSTA 0.1979 ns, ngspice 0.2087 ns, -5.2 %, slew OpenSTA 0.1504 ns, ngspice 0.1940 ns, -22.5 %, over" \
    "stage: core/_66_ data core/_59_/Y fall: OpenSTA 0.1538 ns, ngspice 0.1516 ns, +1.4 %, slew OpenSTA 0.1530 ns, ngspice 0.1776 ns, -13.9 %, met" \
    "stages: 10 of 11 stages within 5% of ngspice in delay"
expect_pass "table with a row a stage" sh -c "test \$(grep -c '^   \* - core/' $scratch/stages/table.rst) -eq 11"

# 0.1 % past and inside 5 % of 0.0873 ns over ngspice, and of 0.1979 ns under it
with "$scratch/over_past.log" core_64_ctrl_2_cross 2.386487E-09
with "$scratch/over_inside.log" core_64_ctrl_2_cross 2.3865187E-09
with "$scratch/under_past.log" core_64_data_2_cross 2.3972396E-09
with "$scratch/under_inside.log" core_64_data_2_cross 2.3971519E-09
expect_pass "OpenSTA 5.02 % over ngspice" staged "$scratch/over_past.log" $sta \
    "stage: core/_64_ ctrl core/_45_/Y fall: OpenSTA 0.0873 ns, ngspice 0.0831 ns, +5.0 %, slew OpenSTA 0.0917 ns, ngspice 0.0944 ns, -2.9 %, over"
expect_pass "OpenSTA 4.98 % over ngspice" staged "$scratch/over_inside.log" $sta \
    "stage: core/_64_ ctrl core/_45_/Y fall: OpenSTA 0.0873 ns, ngspice 0.0832 ns, +5.0 %, slew OpenSTA 0.0917 ns, ngspice 0.0944 ns, -2.9 %, met"
expect_pass "OpenSTA 5.02 % under ngspice" staged "$scratch/under_past.log" $sta \
    "stage: core/_64_ data core/_51_/Y rise: OpenSTA 0.1979 ns, ngspice 0.2084 ns, -5.0 %, slew OpenSTA 0.1504 ns, ngspice 0.1940 ns, -22.5 %, over"
expect_pass "OpenSTA 4.98 % under ngspice" staged "$scratch/under_inside.log" $sta \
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
expect_pass "document holding this table" $stages --log $good --sta $sta --against "$scratch/doc.rst"
with "$scratch/moved.log" core_64_ctrl_2_cross 2.386487E-09
expect_fail "document holding another run's table" "the table in .*doc.rst differs from this run at tt_025C_3v30" \
    $stages --log "$scratch/moved.log" --sta $sta --against "$scratch/doc.rst"
expect_fail "writing and comparing at once" "do not go together" \
    $stages --log $good --sta $sta --doc "$scratch/doc.rst" --against "$scratch/doc.rst"
echo "Stages" > "$scratch/no_markers.rst"
expect_fail "document without markers" "needs exactly one pair of marker lines" \
    $stages --log $good --sta $sta --doc "$scratch/no_markers.rst"

summary
