#!/bin/sh
# the upset study's deck in ngspice: one window of every version at the study's higher level, and the record
# and rerun tests on all-plain alone
. tests/lib.sh

run=build/tests/study
rm -rf "$run"
mkdir -p "$run"
amplitude=$(setting STUDY_HIGH)
window=$(setting STUDY_TT_WINDOW)
grid=$(setting STUDY_GRID)
node_amplitude=$(setting STUDY_NODE_HIGH)
smoke="python3 study/run.py run --window $window --grid $grid --windows 1 --batch 1 --amplitude $amplitude --seed 11"

# every version in one batch under each noise place, then the all-plain record and its reruns, two at a time
start=$(date +%s)
$smoke --jobs 2 --work "$run/all" > "$run/all.txt" 2>&1
all_rc=$?
$smoke --jobs 2 --place node --amplitude "$node_amplitude" --work "$run/node" > "$run/node.txt" 2>&1
node_rc=$?
$smoke --versions p --work "$run/first" --record "$run/first.rec" > "$run/first.txt" 2>&1 &
first=$!
$smoke --versions p --windows 1 --batch 1 --points 30 --work "$run/watchdog" > "$run/watchdog.txt" 2>&1
watchdog_rc=$?
wait $first
first_rc=$?
cp "$run/first/b000/batch_00000_noise_in_a_0_.pwl" "$run/first_noise.pwl"
sed 's/upset_p=\(.\)/upset_p=X\1/; s/upset_p=XU/upset_p=./; s/upset_p=X\./upset_p=U/' "$run/first.rec" > "$run/turned.rec"
$smoke --versions p --work "$run/turned" --record "$run/turned.rec" --rerun 0 > "$run/turned.txt" 2>&1 &
turned=$!
$smoke --versions p --work "$run/first" --record "$run/first.rec" --rerun 0 > "$run/again.txt" 2>&1
again_rc=$?
wait $turned
turned_rc=$?

# a node-noise deck of all-plain with one of its noise files garbled, and one with a noise file missing
broken() {  # name sed-script
    python3 study/run.py deck --place node --amplitude "$node_amplitude" --window "$window" --windows 1 \
        --versions p --process batch --seed 11 --work "$run/$1" > /dev/null
    if [ -n "$2" ]; then
        sed -i "$2" "$run/$1/batch_00000_noise_nn_core__08_.pwl"
    else
        rm "$run/$1/batch_00000_noise_nn_core__08_.pwl"
    fi
    python3 -c "import sys; sys.path.insert(0, 'benches'); import spice; from pathlib import Path; \
        work = Path(sys.argv[1]); spice.ngspice(work, 'batch_00000.sp', work / 'batch_00000.log')" "$run/$1"
}
broken garbled '5s/^+ \([^ ]*\) .*/+ \1 zz/' &
garbled=$!
broken missing ""
wait $garbled
echo "     one window of $window ns at $amplitude V and at $node_amplitude uA on the $grid ns grid, and the record tests: \
$(($(date +%s) - start)) s"
sed 's/^/     /' "$run/all.txt" "$run/node.txt"

expect_pass "a batch of every version runs and is counted" sh -c "test $all_rc -eq 0 &&
    grep -q '^study: reinforced gates only: ' $run/all.txt || cat $run/all.txt"
expect_pass "a node-noise batch of every version runs and is counted" sh -c "test $node_rc -eq 0 &&
    grep -q '^study: reinforced gates only: ' $run/node.txt || cat $run/node.txt"
expect_pass "the node-noise batch names its noise in uA and its energy as the supplies' with the current" \
    sh -c "grep -q '^study: tt_025C_3v30, node noise $node_amplitude uA, 1 windows' $run/node.txt &&
        grep -q '^study: all-plain: .* pJ a window through the supplies, injected current included' $run/node.txt"
node_count() {  # name message
    python3 study/run.py count --place node --versions p --window "$window" --windows 1 --name batch_00000 \
        --log "$run/$1/batch_00000.log" --wave "$run/$1/batch_00000.txt"
}
expect_fail "a garbled node-noise file fails its batch" "ngspice reports" node_count garbled
expect_fail "a missing node-noise file fails its batch" "ngspice reports: Error: Could not find include file" \
    node_count missing
expect_pass "a batch of all-plain runs and is recorded" sh -c "test $first_rc -eq 0 &&
    grep -qx 'study: 1 of 1 batches to run, 0 recorded in $run/first.rec' $run/first.txt &&
    grep -q '^batch number=0 seed=11 start=0 ' $run/first.rec || cat $run/first.txt"
expect_pass "an expired watchdog fails the batch and is reported" sh -c "test $watchdog_rc -ne 0 &&
    grep -q 'the watchdog stopped the transient after 30 time points' $run/watchdog.txt &&
    grep -q '1 of 1 batches failed' $run/watchdog.txt || cat $run/watchdog.txt"
expect_pass "a run whose batch is recorded runs nothing" sh -c "$smoke --versions p --work $run/first --record $run/first.rec |
    grep -qx 'study: 0 of 1 batches to run, 1 recorded in $run/first.rec'"
expect_pass "one seed gives the recorded windows and energies" sh -c "test $again_rc -eq 0 &&
    grep -qx 'study: batch 0 run again gives its recorded windows' $run/again.txt || cat $run/again.txt"
expect_pass "one seed gives the same noise" cmp "$run/first_noise.pwl" "$run/first/b000/batch_00000_noise_in_a_0_.pwl"
expect_pass "one seed gives the same noise in a batch of every version" cmp "$run/first_noise.pwl" \
    "$run/all/b000/batch_00000_noise_in_a_0_.pwl"
expect_pass "a batch that differs from its record fails" sh -c "test $turned_rc -ne 0 &&
    grep -q 'batch 0 (seed 11) run again differs from its record: all-plain' $run/turned.txt || cat $run/turned.txt"

# another seed, written and not run
python3 study/run.py deck --work "$run/other" --window "$window" --grid "$grid" --windows 1 --amplitude "$amplitude" \
    --seed 12 > /dev/null
expect_fail "another seed gives another noise file" "differ" cmp "$run/first_noise.pwl" \
    "$run/other/batch_00000_noise_in_a_0_.pwl"

# the energy that ngspice integrates against each version's supply current written out, integrated again here,
# and the all-plain batch of the record against all-plain in the batch of every version
energy() {  # folder
    python3 - "$1" "$run/first.rec" <<'PY'
import json, sys
sys.path.insert(0, "benches")
sys.path.insert(0, "study")
import spice, record
folder = sys.argv[1]
summary = json.load(open(f"{folder}/summary.json"))
bad = 0
for version, prefix in (("all-plain", "p"), ("Schmitt inputs only", "s"), ("reinforced gates only", "g"),
                        ("reinforced", "r"), ("all-Schmitt", "f")):
    wave = spice.read_wave(f"{folder}/b000/batch_00000_{prefix}.txt")
    t, i = wave["time"], wave[f"i(vvdd_{prefix})"]
    again = -3.3 * sum((tb - ta) * (ia + ib) / 2 for ta, tb, ia, ib in zip(t, t[1:], i, i[1:])) / summary["windows"]
    measured = summary["versions"][version]["energy"]
    print(f"{version}: {measured * 1e12:.4f} pJ a window from ngspice, {again * 1e12:.4f} pJ from the current")
    bad += abs(again / measured - 1) > 0.01
_, batches = record.read(sys.argv[2])
kept = batches[0]
plain = summary["versions"]["all-plain"]
print(f"all-plain: {plain['energy'] * 1e12:.4f} pJ and {plain['flags']} beside the others, "
      f"{kept['energy_p'] * 1e12:.4f} pJ and {kept['upset_p']} recorded alone")
bad += plain["flags"] != kept["upset_p"] or abs(plain["energy"] / kept["energy_p"] - 1) > 1e-6
sys.exit(bad)
PY
}
expect_pass_shown "energy per window agrees with the written supply currents within 1 %, all-plain alone to 1 ppm" \
    energy "$run/all"

# the first runs' deck: batch 0 of the finished tt_025C_3v30 run at 1.5 V is written again with its recorded
# fingerprint, from the extracted cells
refingerprint() {
    recorded=$(sed -n 's/^batch number=0 seed=1 start=0 deck=\([0-9a-f]*\) .*/\1/p' study/records/tt_025C_3v30_1p5.txt)
    out=$(python3 study/run.py deck --work "$run/first_deck" --window 75 --windows 5 --batch 5 --amplitude 1.5 \
        --seed 1 --grid 0.1 --versions p,s,r,f --bypass 0 --process batch) || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -q "fingerprint $recorded\$" || { echo "recorded $recorded: $out"; return 1; }
}
expect_pass "the first run's batch 0 is written again with its recorded fingerprint" refingerprint
rerecorded() {
    recorded=$(sed -n 's/^batch number=0 seed=1 start=0 deck=\([0-9a-f]*\) .*/\1/p' study/records/tt_025C_3v30_0p5_1p5.txt)
    out=$(python3 study/run.py deck --work "$run/run_deck" --window 75 --windows 10 --batch 10 --amplitude 1.5 \
        --seed 1) || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -q "fingerprint $recorded\$" || { echo "recorded $recorded: $out"; return 1; }
}
expect_pass "the tt_025C_3v30 run's batch 0 at 1.5 V is written again with its recorded fingerprint" rerecorded

# the study's tables from the record, against a noiseless run of the same corner, grid and window
mkdir -p "$run/noiseless"
python3 - "$run/noiseless/summary.json" "$grid" "$window" <<'PY'
import json, sys
path, grid, window = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
json.dump({"corner": "tt_025C_3v30", "grid": grid * 1e-9, "window": window * 1e-9, "seconds": None, "commit": "none",
           "command": ["hand-written"], "settling": {"all-plain": {"time": 1.5e-9, "where": "EQ at A = 0, B = 0",
                                                                  "wrong": [2e-9] * 10, "upsets": 0}}},
          open(path, "w"))
PY
python3 study/report.py --run "$run/first.rec" --settle "$run/noiseless" > "$run/report.txt" 2>&1
report_rc=$?
expect_pass "the report writes the tables of a record" sh -c "test $report_rc -eq 0 && grep -q '^all-plain ' $run/report.txt ||
    cat $run/report.txt"

summary
