#!/bin/sh
# the upset study's deck in ngspice for a few windows of every version, at the study's higher noise level
. tests/lib.sh

run=build/tests/study
rm -rf "$run"
mkdir -p "$run"
amplitude=$(sed -n 's/^STUDY_HIGH := //p' Makefile)
window=$(sed -n 's/^STUDY_WINDOW := //p' Makefile)
smoke="python3 study/run.py run --window $window --windows 2 --batch 2 --amplitude $amplitude --jobs 1"

# one batch twice with one seed, side by side
start=$(date +%s)
$smoke --seed 11 --work "$run/first" > "$run/first.txt" 2>&1 &
first=$!
$smoke --seed 11 --work "$run/again" > "$run/again.txt" 2>&1
again_rc=$?
wait $first
first_rc=$?
echo "     two batches of two windows of $window ns at $amplitude V: $(($(date +%s) - start)) s"
sed 's/^/     /' "$run/first.txt"
expect_pass "a batch of every version runs and is counted" sh -c "test $first_rc -eq 0 && test $again_rc -eq 0 || cat $run/again.txt"
expect_pass "one seed gives the same counts" sh -c "grep ' = ' $run/first.txt > $run/first.counts &&
    grep ' = ' $run/again.txt | cmp - $run/first.counts"
expect_pass "one seed gives the same windows" cmp "$run/first/windows.txt" "$run/again/windows.txt"
expect_pass "one seed gives the same noise" cmp "$run/first/b000/batch_00000_noise_in_a_0_.pwl" \
    "$run/again/b000/batch_00000_noise_in_a_0_.pwl"

# another seed, written and not run
python3 study/run.py deck --work "$run/other" --window "$window" --windows 2 --amplitude "$amplitude" --seed 12 > /dev/null
expect_fail "another seed gives another noise file" "differ" cmp "$run/first/b000/batch_00000_noise_in_a_0_.pwl" \
    "$run/other/batch_00000_noise_in_a_0_.pwl"

# the energy that ngspice integrates against the supply currents written out, integrated again here
energy() {  # folder
    python3 - "$1" <<'PY'
import json, sys
sys.path.insert(0, "benches")
import spice
folder = sys.argv[1]
summary = json.load(open(f"{folder}/summary.json"))
wave = spice.read_wave(f"{folder}/b000/batch_00000.txt")
t = wave["time"]
vdd = 3.3
bad = 0
for version, prefix in (("all-plain", "p"), ("Schmitt inputs only", "s"), ("reinforced", "r"), ("all-Schmitt", "f")):
    i = wave[f"i(vvdd_{prefix})"]
    again = -vdd * sum((tb - ta) * (ia + ib) / 2 for ta, tb, ia, ib in zip(t, t[1:], i, i[1:])) / summary["windows"]
    measured = summary["versions"][version]["energy"]
    print(f"{version}: {measured * 1e12:.4f} pJ a window from ngspice, {again * 1e12:.4f} pJ from the currents")
    bad += abs(again / measured - 1) > 0.01
sys.exit(bad)
PY
}
expect_pass_shown "energy per window agrees with the written supply currents within 1 %" energy "$run/first"

# a watchdog of 30 time points a window stops the batch, which fails and says so
python3 study/run.py run --window "$window" --windows 1 --batch 1 --amplitude "$amplitude" --seed 11 --points 30 \
    --work "$run/watchdog" > "$run/watchdog.txt" 2>&1
watchdog_rc=$?
expect_pass "an expired watchdog fails the batch and is reported" sh -c "test $watchdog_rc -ne 0 &&
    grep -q 'the watchdog stopped the transient after 30 time points' $run/watchdog.txt &&
    grep -q '1 of 1 batches failed' $run/watchdog.txt || cat $run/watchdog.txt"

# the study's tables from this run
python3 study/report.py --run "$run/first" > "$run/report.txt" 2>&1
report_rc=$?
expect_pass "the report writes the tables of a run" sh -c "test $report_rc -eq 0 && grep -q '^all-plain ' $run/report.txt || cat $run/report.txt"

summary
