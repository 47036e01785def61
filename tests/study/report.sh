#!/bin/sh
# the study's tables and plot from hand-written run folders
. tests/lib.sh

# a run of three windows of 10 ns in which all-plain upsets in window 2 and nothing else does, and a settling
# run whose slowest version takes the given time
folders() {  # run settle_ns plain_flags
    python3 - "$@" <<'PY'
import json, os, sys
run, settle, plain = sys.argv[1], float(sys.argv[2]), sys.argv[3]
versions = {}
for version, flags in (("all-plain", plain), ("Schmitt inputs only", "..."), ("reinforced", "..."),
                       ("all-Schmitt", "...")):
    upsets = flags.count("U")
    versions[version] = {"upsets": upsets, "rate": upsets / 3, "low": 0.0, "high": 0.7076, "mid": 0,
                         "energy": 2e-12, "flags": flags}
os.makedirs(f"{run}/b000", exist_ok=True)
json.dump({"corner": "tt_025C_3v30", "amplitude": 1.5, "sigma": 0.3, "window": 10e-9, "windows": 3, "batches": 1,
           "versions": versions, "batch_seconds": 60.0, "wall_seconds": 61.0, "commit": "abc1234",
           "command": ["python3", "study/run.py", "run"]}, open(f"{run}/summary.json", "w"))
os.makedirs(f"{run}_settle", exist_ok=True)
json.dump({"corner": "ss_125C_3v30", "seconds": 30.0, "commit": "abc1234", "command": ["python3", "study/run.py", "settle"],
           "settling": {"all-plain": {"time": settle * 1e-9, "where": "EQ at A = 0, B = 0"},
                        "all-Schmitt": {"time": settle * 0.5e-9, "where": "GT at A = 15, B = 0"}}},
          open(f"{run}_settle/summary.json", "w"))
PY
    python3 tests/study/waves.py "$1/b000/batch_00000.txt" 10 3 p_gt:24:3:0
}
report() {  # run [more arguments]
    run=$1
    shift
    python3 study/report.py --run "$run" --settle "${run}_settle" "$@"
}

folders "$scratch/at" 1.0 "..U"
folders "$scratch/over" 1.001 "..U"
expect_pass "windows of ten times the slowest settling are taken" report "$scratch/at"
expect_fail "windows just under ten times the slowest settling are refused" "under ten times the all-plain" \
    report "$scratch/over"

# the slowest version decides, whichever comes first
python3 -c "
import json
path = '$scratch/over_settle/summary.json'
summary = json.load(open(path))
summary['settling'] = dict(reversed(list(summary['settling'].items())))
json.dump(summary, open(path, 'w'))"
expect_fail "the slowest version decides, listed last" "under ten times the all-plain" report "$scratch/over"

expect_pass "the report gives each version's rate and interval" sh -c \
    "python3 study/report.py --run $scratch/at | grep -q '^tt_025C_3v30  1.5      all-plain            3        1       33.33 %  0.00 % to 70.76 %'"

# a window in which all-plain upsets and the reinforced version holds, drawn
plotted() {
    out=$(report "$scratch/at" --plot "$scratch/at" --png "$scratch/window.png") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -q "^study: window 2 of $scratch/at plotted in $scratch/window.png\$" &&
        head -c 8 "$scratch/window.png" | od -c | grep -q 'P   N   G' || { echo "$out"; return 1; }
}
expect_pass "the window that all-plain upsets and the reinforced version holds is plotted" plotted
folders "$scratch/none" 1.0 "..."
expect_fail "a run without such a window has nothing to plot" "no window in which all-plain upsets" \
    report "$scratch/none" --plot "$scratch/none" --png "$scratch/none.png"

printf '{"corner": ' > "$scratch/at/summary.json"
expect_fail "a garbled summary fails" "is no summary" report "$scratch/at"
expect_fail "a missing summary fails" "cannot be read" report "$scratch/missing"

summary
