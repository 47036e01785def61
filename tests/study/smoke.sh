#!/bin/sh
# the upset study's deck in ngspice for a few windows of every version, at the study's higher noise level
. tests/lib.sh

run=build/tests/study
rm -rf "$run"
mkdir -p "$run"
amplitude=$(sed -n 's/^STUDY_HIGH := //p' Makefile)
window=$(sed -n 's/^STUDY_WINDOW := //p' Makefile)
smoke="python3 study/run.py run --window $window --windows 2 --batch 2 --amplitude $amplitude --jobs 1 --seed 11"

# one recorded batch, and beside it a watchdog of 30 time points a window, which stops its batch
start=$(date +%s)
$smoke --work "$run/first" --record "$run/first.rec" > "$run/first.txt" 2>&1 &
first=$!
$smoke --windows 1 --batch 1 --points 30 --work "$run/watchdog" > "$run/watchdog.txt" 2>&1
watchdog_rc=$?
$smoke --versions p --work "$run/alone" > "$run/alone.txt" 2>&1
alone_rc=$?
wait $first
first_rc=$?
echo "     a batch of two windows of $window ns at $amplitude V: $(($(date +%s) - start)) s"
sed 's/^/     /' "$run/first.txt"
expect_pass "a batch of every version runs, is counted and is recorded" sh -c "test $first_rc -eq 0 &&
    grep -qx 'study: 1 of 1 batches to run, 0 recorded in $run/first.rec' $run/first.txt &&
    grep -q '^batch number=0 seed=11 start=0 ' $run/first.rec || cat $run/first.txt"
expect_pass "an expired watchdog fails the batch and is reported" sh -c "test $watchdog_rc -ne 0 &&
    grep -q 'the watchdog stopped the transient after 30 time points' $run/watchdog.txt &&
    grep -q '1 of 1 batches failed' $run/watchdog.txt || cat $run/watchdog.txt"

# the recorded batch is not run again when the run goes on
expect_pass "a run whose batch is recorded runs nothing" sh -c "$smoke --work $run/first --record $run/first.rec |
    grep -qx 'study: 0 of 1 batches to run, 1 recorded in $run/first.rec'"

# the same seed run again gives the recorded windows and energies; a record with one flag turned does not match
cp "$run/first/b000/batch_00000_noise_in_a_0_.pwl" "$run/first_noise.pwl"
sed 's/upset_p=\(.\)/upset_p=X\1/; s/upset_p=XU/upset_p=./; s/upset_p=X\./upset_p=U/' "$run/first.rec" > "$run/turned.rec"
$smoke --work "$run/turned" --record "$run/turned.rec" --rerun 0 > "$run/turned.txt" 2>&1 &
turned=$!
$smoke --work "$run/first" --record "$run/first.rec" --rerun 0 > "$run/again.txt" 2>&1
again_rc=$?
wait $turned
turned_rc=$?
expect_pass "one seed gives the recorded windows and energies" sh -c "test $again_rc -eq 0 &&
    grep -qx 'study: batch 0 run again gives its recorded windows' $run/again.txt || cat $run/again.txt"
expect_pass "one seed gives the same noise" cmp "$run/first_noise.pwl" "$run/first/b000/batch_00000_noise_in_a_0_.pwl"
expect_pass "a batch that differs from its record fails" sh -c "test $turned_rc -ne 0 &&
    grep -q 'batch 0 (seed 11) run again differs from its record: all-plain' $run/turned.txt || cat $run/turned.txt"

# another seed, written and not run
python3 study/run.py deck --work "$run/other" --window "$window" --windows 2 --amplitude "$amplitude" --seed 12 > /dev/null
expect_fail "another seed gives another noise file" "differ" cmp "$run/first_noise.pwl" \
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

# the all-plain version alone in its own deck: the same windows, and the energy drawn from its own supply
alone() {
    python3 - "$run/first/summary.json" "$run/alone/summary.json" <<'PY'
import json, sys
both, alone = (json.load(open(path))["versions"]["all-plain"] for path in sys.argv[1:])
print(f"all-plain: {both['energy'] * 1e12:.4f} pJ a window beside the other versions, {alone['energy'] * 1e12:.4f} pJ alone, "
      f"windows {both['flags']} and {alone['flags']}")
sys.exit(not (both["flags"] == alone["flags"] and abs(alone["energy"] / both["energy"] - 1) < 0.01))
PY
}
test $alone_rc -eq 0 || cat "$run/alone.txt"
expect_pass_shown "all-plain alone gives the same windows and its energy within 1 %" alone

# the study's tables from the record
python3 study/report.py --run "$run/first.rec" > "$run/report.txt" 2>&1
report_rc=$?
expect_pass "the report writes the tables of a record" sh -c "test $report_rc -eq 0 && grep -q '^all-plain ' $run/report.txt || cat $run/report.txt"

summary
