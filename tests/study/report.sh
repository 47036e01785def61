#!/bin/sh
# the study's tables and plot from hand-written run folders
. tests/lib.sh

# a run of three windows of 10 ns in which all-plain upsets in window 2 and nothing else does, and a settling
# run whose slowest version takes the given time
folders() {  # run settle_ns plain_flags [reinforced_flags]
    python3 - "$@" <<'PY'
import json, os, sys
run, settle, plain = sys.argv[1], float(sys.argv[2]), sys.argv[3]
held = sys.argv[4] if len(sys.argv) > 4 else "." * len(plain)
versions = {}
for version, flags in (("all-plain", plain), ("Schmitt inputs only", "." * len(plain)), ("reinforced", held),
                       ("all-Schmitt", "." * len(plain))):
    upsets = flags.count("U")
    versions[version] = {"upsets": upsets, "rate": upsets / 3, "low": 0.0, "high": 0.7076, "mid": 0,
                         "energy": 2e-12, "flags": flags}
os.makedirs(f"{run}/b000", exist_ok=True)
json.dump({"corner": "tt_025C_3v30", "amplitude": 1.5, "sigma": 0.3, "window": 10e-9, "windows": 3, "batches": 1,
           "versions": versions, "batch_seconds": 60.0, "wall_seconds": 61.0, "commit": "abc1234",
           "command": ["python3", "study/run.py", "run"]}, open(f"{run}/summary.json", "w"))
os.makedirs(f"{run}_settle", exist_ok=True)
json.dump({"corner": "ss_125C_3v30", "seconds": 30.0, "commit": "abc1234", "command": ["python3", "study/run.py", "settle"],
           "settling": {"all-plain": {"time": settle * 1e-9, "where": "EQ at A = 0, B = 0", "wrong": [1.01e-9, 0.99e-9]},
                        "all-Schmitt": {"time": settle * 0.5e-9, "where": "GT at A = 15, B = 0",
                                        "wrong": [0.5e-9, 0.5e-9]}}},
          open(f"{run}_settle/summary.json", "w"))
PY
    python3 tests/study/waves.py "$1/b000/batch_00000.txt" 10 3 p_gt:24:3:0
}
report() {  # run [more arguments]
    run=$1
    shift
    python3 study/report.py --netlists cells --run "$run" --settle "${run}_settle" "$@"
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

# without noise, a vector whose output is on the wrong side for just over a tenth of the window is an upset, and
# one just under is not
noiseless() {
    out=$(report "$scratch/at") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -q '^ss_125C_3v30  all-plain    1.00           EQ at A = 0, B = 0   1.01             1 of 2$' &&
        printf '%s\n' "$out" | grep -q '^ss_125C_3v30  all-Schmitt  0.50           GT at A = 15, B = 0  0.50             0 of 2$' ||
        { printf '%s\n' "$out" | grep '^ss_125C'; return 1; }
}
expect_pass "a noiseless wrong side just over a tenth of the window is counted, one just under is not" noiseless
folders "$scratch/no_wrong" 1.0 "..U"
python3 -c "
import json
path = '$scratch/no_wrong_settle/summary.json'
summary = json.load(open(path))
del summary['settling']['all-plain']['wrong']
json.dump(summary, open(path, 'w'))"
expect_fail "a settling run without its wrong-side times fails" "no wrong-side times" report "$scratch/no_wrong"

expect_pass "the report gives each version's rate and interval" sh -c \
    "python3 study/report.py --netlists cells --run $scratch/at | grep -q '^tt_025C_3v30  1.5      all-plain            3        1       33.33 %  0.00 % to 70.76 %'"

# the cost table against hand counts, from the cells' own netlists, since unit tests run before extraction.
# all-plain has 21 inverters (2 transistors, 5.8608 um2), 27 NAND2 and 2 NOR2 gates (4, 9.768 um2), 3 buffers
# (6, 13.6752 um2) and 3 tie cells (2, 5.8608 um2), 182 transistors and 465.0 um2. The reinforced version has 8
# Schmitt inverters (6, 15.6288 um2) in place of 8 inverters, 2 Schmitt NAND2 (10, 23.4432 um2) and 3 + 2
# reinforced NAND2 (8, 17.5824 um2) in place of 7 NAND2: 182 + 8 x 4 + 2 x 6 + 5 x 4 = 246 transistors, 35.2 %
# more, and 465.0 + 8 x 9.768 + 2 x 13.6752 + 5 x 7.8144 = 609.5 um2, 31.1 % more
costs() {
    out=$(python3 study/report.py --netlists cells) || { echo "$out"; return 1; }
    printf '%s
' "$out" | grep -q '^all-plain            182          0.0 %           465.0       0.0 %' &&
        printf '%s
' "$out" | grep -q '^reinforced           246          35.2 %          609.5       31.1 %' ||
        { printf '%s
' "$out" | head -n 10; return 1; }
}
expect_pass "transistors and area of all-plain and reinforced agree with the hand counts" costs

# the sign test of the paired windows against hand calculations: 12 windows against none give
# 2 x 0.5^12 = 0.00049, and 3 against 5 give 2 x (1 + 8 + 28 + 56) / 256 = 0.73, either way round
folders "$scratch/twelve" 1.0 UUUUUUUUUUUU
folders "$scratch/three" 1.0 UUU..... ...UUUUU
folders "$scratch/five" 1.0 ...UUUUU UUU.....
paired() {  # run first second p
    out=$(python3 study/report.py --netlists cells --run "$1") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -q "^tt_025C_3v30  1.5      all-plain against reinforced  *$2  *$3  *$4\$" ||
        { printf '%s\n' "$out" | grep against; return 1; }
}
expect_pass "12 windows against none: p = 0.00049" paired "$scratch/twelve" 12 0 0.00049
expect_pass "3 windows against 5: p = 0.73" paired "$scratch/three" 3 5 0.73
expect_pass "5 windows against 3: p = 0.73" paired "$scratch/five" 5 3 0.73

# a window in which all-plain upsets and the reinforced version holds, drawn
plotted() {
    out=$(report "$scratch/none" --run "$scratch/at" --plot --png "$scratch/window.png") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -q "^study: window 2 of $scratch/at plotted in $scratch/window.png\$" &&
        head -c 8 "$scratch/window.png" | od -c | grep -q 'P   N   G' || { echo "$out"; return 1; }
}
folders "$scratch/none" 1.0 "..."
expect_pass "the first run with a window that all-plain upsets and the reinforced version holds is plotted" plotted
expect_fail "runs without such a window have nothing to plot" "in which all-plain upsets and the reinforced version holds" \
    report "$scratch/none" --plot --png "$scratch/none.png"

printf '{"corner": ' > "$scratch/at/summary.json"
expect_fail "a garbled summary fails" "is no summary" report "$scratch/at"
expect_fail "a missing summary fails" "cannot be read" report "$scratch/missing"

summary
