#!/bin/sh
# enable leads in ngspice on the extracted cells against the invariant report, and the bench's paths against OpenSTA's
. tests/lib.sh

run=build/tests/lead
report=block/netlist/comparator_invariants.txt
netlist=block/netlist/comparator_reinforced.v
liberty=lib/zh33__tt_025C_3v30.lib
rm -rf "$run"
mkdir -p "$run"

# each path of the bench, timed by OpenSTA as the invariant tool times it, with the settings that the report gives
python3 benches/lead.py --paths --report $report > "$run/paths.txt" 2>&1
paths_rc=$?
expect_pass "the bench lists its paths" sh -c "test $paths_rc -eq 0 && grep -q ': ' $run/paths.txt || { cat $run/paths.txt; exit 1; }"
setting=$(sed -n 's/^timing: OpenSTA, inputs at 0 ns with \([0-9.]*\) ns transitions, outputs loaded with \([0-9.]*\) pF$/\1 \2/p' $report)

sta_path() {  # gate role pins...
    gate=$1 role=$2
    shift 2
    expected="$*"
    # the last pin is the gate's, with the edge that the path ends in
    eval "pin=\${$(($# - 1))} mark=\${$#}"
    edge=$([ "$mark" = "^" ] && echo rise || echo fall)
    bound=$([ "$role" = ctrl ] && echo max || echo min)
    set -- $setting
    [ $# -eq 2 ] || { echo "no OpenSTA setting in $report"; return 1; }
    name=$(echo "$gate $role" | tr '/ ' '__')
    # the tool takes the latest arrival at CTRL and the earliest at A or B
    pins=$([ "$role" = ctrl ] && echo "{$gate/CTRL}" || echo "{$gate/A} {$gate/B}")
    cat > "$run/$name.tcl" <<EOF
define_corners tt_025C_3v30
read_liberty -corner tt_025C_3v30 {$liberty}
read_verilog {$netlist}
link_design comparator
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [all_inputs]
set_input_transition $1 [all_inputs]
set_load $2 [all_outputs]
report_checks -path_delay $bound -${edge}_through [get_pins {$pin}] -unconstrained -digits 4 -fields {input_pins} -format full
foreach pin [list $pins] { report_arrival -scene tt_025C_3v30 -digits 4 \$pin }
puts {end of paths}
EOF
    sta -no_splash -no_init -exit "$run/$name.tcl" > "$run/$name.out" 2>&1
    grep -qx 'end of paths' "$run/$name.out" || { cat "$run/$name.out"; return 1; }

    # the path up to the gate's pin, the time there, and the arrival that the tool takes
    awk -v end="$pin" -v bound=$bound -v edge=$edge '
        /^ +[-0-9.]+ +[-0-9.]+ [v^] / && $4 != "input" && !done {
            path = path (path ? " " : "") $4 " " $3
            if ($4 == end) { done = 1; time = $2 }
        }
        /^\(virtual \^\) r [-0-9.]+:[-0-9.]+ f [-0-9.]+:[-0-9.]+$/ {
            split(edge == "rise" ? $4 : $6, range, ":")
            value = bound == "min" ? range[1] : range[2]
            if (arrival == "" || (bound == "min" ? value + 0 < arrival + 0 : value + 0 > arrival + 0)) arrival = value
        }
        END { print path; print time; print arrival }' "$run/$name.out" > "$run/$name.path"
    found=$(sed -n 1p "$run/$name.path")
    time=$(sed -n 2p "$run/$name.path")
    arrival=$(sed -n 3p "$run/$name.path")
    echo "     OpenSTA $bound $edge at $pin: $found, $time ns, $bound arrival $arrival ns"
    [ -n "$time" ] && [ "$time" = "$arrival" ] || { echo "the path reaches $pin at '$time' ns, the $bound arrival is '$arrival' ns"; return 1; }
    [ "$found" = "$expected" ] || { echo "the bench has: $expected"; return 1; }
}
while IFS= read -r line; do
    case "$line" in
        *": "*) ;;
        *) continue ;;
    esac
    head=${line%%: *}
    expect_pass "OpenSTA's path of the $head edge is the bench's" sta_path $head ${line#*: }
done < "$run/paths.txt"

# the session on the extracted cells
start=$(date +%s)
python3 benches/lead.py --netlists build/extracted --work "$run/session" --report $report > "$run/bench.txt" 2>&1
rc=$?
echo "     session: $(($(date +%s) - start)) s"
sed 's/^/     /' "$run/bench.txt"
expect_pass "session runs and every lead agrees" sh -c "test $rc -eq 0"

# each gate's lead within the larger of 20 % of the report's and 30 ps
agrees() {  # gate
    grep -q "^$1 enable lead at tt_025C_3v30: ngspice [-0-9.]* ns, OpenSTA [-0-9.]* ns, [-+0-9.]* ns (limit [0-9.]* ns)\$" \
        "$run/bench.txt"
}
for gate in $(sed -n 's/^\([^ ]*\) ctrl: .*/\1/p' "$run/paths.txt"); do
    expect_pass "$gate enable lead in ngspice agrees with $report" agrees $gate
done

# each stage of the paths in OpenSTA against the same session
python3 benches/stages.py --log "$run/session/ngspice.log" --work "$run/stages" > "$run/stages.txt" 2>&1
stages_rc=$?
sed 's/^/     /' "$run/stages.txt"
expect_pass "stage table of every path" sh -c "test $stages_rc -eq 0 && grep -q '^stage: ' $run/stages.txt"

# a stage outside 5 % is named, with its figure, in the one row target:sta_stage_agreement, and with none outside
# there is no row
stages_listed() {  # stage lines, pending list
    awk '
        FILENAME == ARGV[1] && /^stage: .*, (met|over)$/ {
            if ($NF == "over") { over[$4] = $12 " %" }
            next
        }
        FILENAME == ARGV[2] && $1 == "target:sta_stage_agreement" { rows++; row = $0 }
        END {
            if (rows > 1) { print "target:sta_stage_agreement is listed " rows " times"; exit 1 }
            for (pin in over) {
                if (!rows) { print "no row target:sta_stage_agreement for " pin " at " over[pin]; bad = 1 }
                else if (index(row, pin) == 0 || index(row, over[pin]) == 0) { print "the row does not give " pin " at " over[pin]; bad = 1 }
                outside++
            }
            if (rows && !outside) { print "target:sta_stage_agreement is listed with every stage within 5 %"; bad = 1 }
            exit bad
        }' "$1" "$2"
}
expect_pass "each stage outside 5 % is listed in signoff/pending with its figure, and no other" \
    stages_listed "$run/stages.txt" signoff/pending

# the committed table against the one just written
expect_pass "doc/invariants.rst holds the stage table that a run writes now" \
    python3 benches/stages.py --log "$run/session/ngspice.log" --work "$run/stages_again" --against doc/invariants.rst

summary
