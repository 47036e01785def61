#!/bin/sh
# threshold bench and study in ngspice: ramp rate, the study against the bench, and the datasheet's table at two corners
. tests/lib.sh

run=build/tests/thresholds
rm -rf "$run"
mkdir -p "$run"

# "name value" lines of one run from the summary that signoff sim prints
bench_figures() {  # label log
    grep "^thresholds $1: " "$2" | sed 's/^[^:]*: //' | tr ',' '\n' | sed 's/^ *//; s/=/ /'
}

study_figures() {  # corner log
    grep "^$1 [a-z0-9_]* = " "$2" | sed 's/^[^ ]* //; s/ = / /'
}

# every figure of the first within the tolerance (V) of the second's, fifteen of them
within() {  # tolerance first second
    awk -v tolerance="$1" '
        $2 !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ { print FILENAME ": no number in: " $0; bad = 1; next }
        FILENAME == ARGV[1] { first[$1] = $2; count++; next }
        { second[$1] = $2 }
        END {
            if (count != 15) { print "the first run has " (count + 0) " figures, not 15"; bad = 1 }
            for (name in first) {
                if (!(name in second)) { print "no " name " in the second run"; bad = 1; continue }
                d = first[name] - second[name]
                if (d < 0) d = -d
                printf "%-30s %9.6f %9.6f %6.2f mV%s\n", name, first[name], second[name], d * 1000, (d > tolerance ? ", too far" : "")
                if (d > tolerance) bad = 1
            }
            exit bad
        }' "$2" "$3"
}

compare() {  # name tolerance first second
    if out=$(within "$2" "$3" "$4" 2>&1); then
        passed=$((passed + 1))
        echo "ok   $1"
    else
        failed=$((failed + 1))
        echo "FAIL $1"
    fi
    printf '%s\n' "$out" | sort | sed 's/^/     /'
}

# the bench at the 20 us ramp and at half the rate
start=$(date +%s)
signoff sim signoff/zh33.toml thresholds -j 1 --corner tt_025C_3v30 --samples 0 --at ramp=20u,40u \
    --out "$run/bench" > "$run/bench.txt" 2>&1
bench_rc=$?
echo "     bench at two ramp rates: $(($(date +%s) - start)) s"
bench_figures "tt_025C_3v30 ramp=20u" "$run/bench.txt" > "$run/ramp_20u.txt"
bench_figures "tt_025C_3v30 ramp=40u" "$run/bench.txt" > "$run/ramp_40u.txt"
expect_pass "bench runs at both ramp rates" test "$bench_rc" -eq 0
compare "halving the ramp rate moves no threshold by more than 5 mV" 0.005 "$run/ramp_40u.txt" "$run/ramp_20u.txt"

# the study at tt_025C_3v30 and at ss_n40C_3v30, where VT+ is highest and VT- lowest in the datasheet's table;
# make datasheet runs every corner
corners=tt_025C_3v30,ss_n40C_3v30
start=$(date +%s)
python3 benches/threshold_study.py --corners "$corners" --work "$run/study" > "$run/study.txt" 2>&1
study_rc=$?
echo "     study at $corners: $(($(date +%s) - start)) s"
expect_pass "study runs and meets the limits" sh -c "test $study_rc -eq 0 || { cat $run/study.txt; exit 1; }"
study_figures tt_025C_3v30 "$run/study.txt" > "$run/study_tt_025C_3v30.txt"
compare "study and bench agree within 10 mV at tt_025C_3v30" 0.010 "$run/study_tt_025C_3v30.txt" "$run/ramp_20u.txt"

# the committed table's rows of these corners against the sweeps just made, the line that names the run left out
expect_pass_shown "doc/datasheet.rst holds the table that the study writes now at $corners" \
    python3 benches/threshold_study.py --corners "$corners" --waves "$run/study" --work "$run/held" --against doc/datasheet.rst

summary
