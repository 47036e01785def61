#!/bin/sh
# the study's tables and plot from hand-written run folders, noiseless runs and records
. tests/lib.sh

# a run folder as study/run.py writes it without a record, summed by its own summarise(): batches of three windows
# of 10 ns on the 0.5 ns grid at tt_025C_3v30 and 1.5 V unless told, and each version's upset flags by prefix
# (p=..U), every version not given holding
run_folder() {  # folder [key=value ...]
    python3 - "$@" <<'PY'
import json, sys, time, types
from pathlib import Path
sys.path.insert(0, "study")
import deck, run

folder, *words = sys.argv[1:]
given = dict(word.split("=", 1) for word in words)
prefixes = given.get("versions", ",".join(deck.PREFIXES)).split(",")
windows = max([len(given[prefix]) for prefix in prefixes if prefix in given] or [3])
flags = {prefix: given.get(prefix, "." * windows) for prefix in prefixes}
size = int(given.get("batch", windows))
amplitude = float(given.get("amplitude", 150 if given.get("place") == "node" else 1.5))
plan = types.SimpleNamespace(prefixes=prefixes, corner={"name": given.get("corner", "tt_025C_3v30")}, amplitude=amplitude,
                             window=float(given.get("window", 10)) * 1e-9, grid=float(given.get("grid", 0.5)) * 1e-9,
                             place=given.get("place", "input"), bypass=True, process=given.get("process", "version"))
results = []
for number, start in enumerate(range(0, windows, size)):
    mids = {prefix: given.get(f"m{prefix}", "." * windows) for prefix in prefixes}
    judged = {version: [(flag == "U", mid == "M") for flag, mid in zip(flags[prefix][start:start + size],
                                                                       mids[prefix][start:start + size])]
              for version, (prefix, _) in deck.picked(prefixes).items()}
    results.append({"number": number, "seed": 1 + number, "windows": size, "points": 5000.0, "seconds": 60.0 * size,
                    "version": "ngspice-45", "energy": {prefix: 2e-12 * size for prefix in prefixes}, "judged": judged})
summary = run.summarise(plan, results, time.monotonic(), ["run"], "abc1234")
Path(folder).mkdir(parents=True, exist_ok=True)
(Path(folder) / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
PY
}

# a noiseless run as study/run.py settle writes it: each version's longest wrong-side time in ns (p=0.5, the
# default) in one window of ten, and its noiseless upsets (upsets_p=1)
settle_folder() {  # folder [key=value ...]
    python3 - "$@" <<'PY'
import json, sys
from pathlib import Path
sys.path.insert(0, "study")
import deck

folder, *words = sys.argv[1:]
given = dict(word.split("=", 1) for word in words)
prefixes = given.get("versions", ",".join(deck.PREFIXES)).split(",")
settling = {}
for version, (prefix, _) in deck.picked(prefixes).items():
    worst = float(given.get(prefix, 0.5)) * 1e-9
    wrong = [worst / 2] * 10
    wrong[3] = worst
    settling[version] = {"time": 1e-9, "where": "EQ at A = 0, B = 0", "wrong": wrong,
                         "upsets": int(given.get(f"upsets_{prefix}", 0))}
    if f"energy_{prefix}" in given:
        settling[version]["energy"] = float(given[f"energy_{prefix}"]) * 1e-12
if given.get("order") == "reversed":
    settling = dict(reversed(list(settling.items())))
summary = {"corner": given.get("corner", "tt_025C_3v30"), "grid": float(given.get("grid", 0.5)) * 1e-9,
           "window": float(given.get("window", 10)) * 1e-9, "bypass": True, "process": "version", "seconds": 30.0,
           "commit": "abc1234", "settling": settling, "command": ["python3", "study/run.py", "settle"]}
Path(folder).mkdir(parents=True, exist_ok=True)
(Path(folder) / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
PY
}

report() {  # run settle [more arguments]
    run=$1 settle=$2
    shift 2
    python3 study/report.py --netlists cells --run "$run" --settle "$settle" "$@"
}

# one cell of the report's tables, by column heading and the first cell of its row, read off the table's rule
cell() {  # heading first
    python3 -c '
import sys
heading, first = sys.argv[1:]
lines = sys.stdin.read().split("\n")
found = []
for index, line in enumerate(lines[:-2]):
    if not line.startswith("=") or set(line) - {"=", " "} or not lines[index + 2].startswith("="):
        continue
    spans, start = [], 0
    for part in line.split("  "):
        spans.append((start, start + len(part)))
        start += len(part) + 2
    spans[-1] = (spans[-1][0], None)
    cells = lambda row: [row[a:b].strip() for a, b in spans]
    if heading not in cells(lines[index + 1]):
        continue
    column = cells(lines[index + 1]).index(heading)
    for row in lines[index + 3:]:
        if row.startswith("="):
            break
        if cells(row)[0] == first:
            found.append(cells(row)[column])
print("\n".join(found))
sys.exit(0 if found else 1)
' "$@"
}

# the window column of the run at tt_025C_3v30 on 0.5 ns, exactly
window_says() {  # run settle text
    out=$(report "$1" "$2") || { echo "$out"; return 1; }
    got=$(printf '%s\n' "$out" | cell window "tt_025C_3v30, 0.5 ns grid, RTS 1.5 V")
    [ "$got" = "$3" ] || { printf 'window column "%s", expected "%s"\n' "$got" "$3"; return 1; }
}

# window rule: 10 ns windows allow 1 ns on the wrong side, and the noiseless run may take 80 % of it, 0.8 ns
run_folder "$scratch/run" p=..U
settle_folder "$scratch/over" p=0.801
settle_folder "$scratch/under" p=0.799 s=0.799 g=0.799 r=0.799 f=0.799
settle_folder "$scratch/upset" upsets_s=1
settle_folder "$scratch/last" f=0.85 order=reversed
expect_pass "all-plain, listed first, just over 80 % of the allowance is named in the window column" window_says \
    "$scratch/run" "$scratch/over" \
    "all-plain spends 0.80 ns on the wrong side without noise, over 80% of the 1 ns allowance"
expect_pass "every version just under 80 % of the allowance holds" window_says "$scratch/run" "$scratch/under" holds
expect_pass "a version with a noiseless upset is named" window_says "$scratch/run" "$scratch/upset" \
    "Schmitt inputs only upsets 1 windows without noise"
expect_pass "all-Schmitt, listed last, decides over versions that hold" window_says "$scratch/run" "$scratch/last" \
    "all-Schmitt spends 0.85 ns on the wrong side without noise, over 80% of the 1 ns allowance"

settle_folder "$scratch/ss" corner=ss_125C_3v30
settle_folder "$scratch/fine" grid=0.1
settle_folder "$scratch/long" window=20
settle_folder "$scratch/four" versions=p,s,r,f
expect_fail "a run without a noiseless run at its corner fails" \
    "no noiseless run at tt_025C_3v30 on 0.5 ns with windows of 10 ns" report "$scratch/run" "$scratch/ss"
expect_fail "a run without a noiseless run on its grid fails" \
    "no noiseless run at tt_025C_3v30 on 0.5 ns with windows of 10 ns" report "$scratch/run" "$scratch/fine"
expect_fail "a run without a noiseless run at its window fails" \
    "no noiseless run at tt_025C_3v30 on 0.5 ns with windows of 10 ns" report "$scratch/run" "$scratch/long"
expect_fail "a noiseless run lacking one of the run's versions fails" \
    "the noiseless run of tt_025C_3v30, 0.5 ns grid, RTS 1.5 V has no reinforced gates only" \
    report "$scratch/run" "$scratch/four"

# 0.9 ns misses the 0.8 ns limit of 10 ns windows, and 1.5 ns holds within the 1.6 ns of 20 ns windows, so either
# window used for both runs gets one of them wrong
run_folder "$scratch/run_ss" corner=ss_125C_3v30 window=20
settle_folder "$scratch/tt_10" p=0.9
settle_folder "$scratch/ss_20" corner=ss_125C_3v30 window=20 p=1.5
two_windows() {
    out=$(report "$scratch/run" "$scratch/tt_10" --run "$scratch/run_ss" --settle "$scratch/ss_20") ||
        { echo "$out"; return 1; }
    short=$(printf '%s\n' "$out" | cell window "tt_025C_3v30, 0.5 ns grid, RTS 1.5 V")
    long=$(printf '%s\n' "$out" | cell window "ss_125C_3v30, 0.5 ns grid, RTS 1.5 V")
    [ "$short" = "all-plain spends 0.90 ns on the wrong side without noise, over 80% of the 1 ns allowance" ] &&
        [ "$long" = holds ] || { printf 'tt_025C_3v30: %s\nss_125C_3v30: %s\n' "$short" "$long"; return 1; }
    limits=$(printf '%s\n' "$out" | cell "limit (ns)" tt_025C_3v30 | sort -u
        printf '%s\n' "$out" | cell "limit (ns)" ss_125C_3v30 | sort -u)
    [ "$limits" = "0.8
1.6" ] || { printf 'noiseless limits %s\n' "$limits"; return 1; }
}
expect_pass "runs of 10 ns and 20 ns windows are each held to their own noiseless run" two_windows

run_folder "$scratch/run_fine" grid=0.1
settle_folder "$scratch/fine_over" grid=0.1 p=0.9
two_grids() {
    out=$(report "$scratch/run" "$scratch/under" --run "$scratch/run_fine" --settle "$scratch/fine_over") ||
        { echo "$out"; return 1; }
    coarse=$(printf '%s\n' "$out" | cell window "tt_025C_3v30, 0.5 ns grid, RTS 1.5 V")
    fine=$(printf '%s\n' "$out" | cell window "tt_025C_3v30, 0.1 ns grid, RTS 1.5 V")
    [ "$coarse" = holds ] && [ "${fine%% spends*}" = all-plain ] ||
        { printf '0.5 ns: %s\n0.1 ns: %s\n' "$coarse" "$fine"; return 1; }
}
expect_pass "runs on two grids at one corner are each held to the noiseless run of their grid" two_grids

# paired windows
pairs_of() {  # run
    report "$1" "$scratch/under" | grep '^tt_025C_3v30  0.5  *1.5 V  *[A-Za-z-]* .*against' | sed 's/  */ /g'
}
run_folder "$scratch/five" p=UU. s=U.. r=.U.
five_pairs() {
    got=$(pairs_of "$scratch/five")
    expected="tt_025C_3v30 0.5 1.5 V all-plain against Schmitt inputs only 1 0 1 0.026 or more
tt_025C_3v30 0.5 1.5 V all-plain against reinforced gates only 2 0 0.5 0.19 or more
tt_025C_3v30 0.5 1.5 V Schmitt inputs only against reinforced 1 1 1 0.013 to 78
tt_025C_3v30 0.5 1.5 V all-plain against reinforced 1 0 1 0.026 or more
tt_025C_3v30 0.5 1.5 V reinforced against all-Schmitt 1 0 1 0.026 or more"
    [ "$got" = "$expected" ] || { printf '%s\n' "$got"; return 1; }
}
expect_pass "a five-version run gives all-plain against reinforced gates only and every other pair" five_pairs
run_folder "$scratch/four_run" versions=p,s,r,f p=UU.
four_pairs() {
    got=$(pairs_of "$scratch/four_run")
    expected="tt_025C_3v30 0.5 1.5 V all-plain against Schmitt inputs only 2 0 0.5 0.19 or more
tt_025C_3v30 0.5 1.5 V Schmitt inputs only against reinforced 0 0 1 no one-sided window
tt_025C_3v30 0.5 1.5 V all-plain against reinforced 2 0 0.5 0.19 or more
tt_025C_3v30 0.5 1.5 V reinforced against all-Schmitt 0 0 1 no one-sided window"
    [ "$got" = "$expected" ] || { printf '%s\n' "$got"; return 1; }
}
expect_pass "a four-version run leaves out the pairs with reinforced gates only" four_pairs

# against block/netlist/comparator_reinforced.v: its eight input inverters are Schmitt inverters, and _64_, _67_,
# _74_ are c0y1 and _66_, _73_ c1y0 reinforced NAND2 gates
changed() {  # pair cells
    out=$(report "$scratch/run" "$scratch/under") || { echo "$out"; return 1; }
    got=$(printf '%s\n' "$out" | cell "cells changed" "$1")
    [ "$got" = "$2" ] || { printf '%s: "%s"\n' "$1" "$got"; return 1; }
}
expect_pass "all-plain against Schmitt inputs only changes the eight input inverters" changed \
    "all-plain against Schmitt inputs only" "8 zh33_inv_1 to zh33_schmitt_inv_1"
expect_pass "all-plain against reinforced gates only changes the block's five reinforced NAND2" changed \
    "all-plain against reinforced gates only" \
    "3 zh33_nand2_1 to zh33_rnand2_c0y1_1, 2 zh33_nand2_1 to zh33_rnand2_c1y0_1"

# the sign test against hand calculations: 12 windows against none give 2 x 0.5^12 = 0.00049, and 3 against 5
# give 2 x (1 + 8 + 28 + 56) / 256 = 0.73, either way round. The ratio's interval comes from the first's share:
# 12 of 12 has 0.025^(1/12) = 0.735 below it, a ratio of 2.8 or more, and 3 of 8 the share 0.0852 to 0.7551, a
# ratio of 0.093 to 3.1, or 0.32 to 11 the other way round
run_folder "$scratch/twelve" p=UUUUUUUUUUUU
run_folder "$scratch/three" p=UUU..... r=...UUUUU
run_folder "$scratch/five_three" p=...UUUUU r=UUU.....
paired() {  # run first second p
    got=$(pairs_of "$1" | grep 'all-plain against reinforced [0-9]')
    [ "$got" = "tt_025C_3v30 0.5 1.5 V all-plain against reinforced $2 $3 $4 $5" ] || { echo "$got"; return 1; }
}
expect_pass "12 windows against none: p = 0.00049, a ratio of 2.8 or more" paired "$scratch/twelve" 12 0 0.00049 \
    "2.8 or more"
expect_pass "3 windows against 5: p = 0.73, a ratio of 0.093 to 3.1" paired "$scratch/three" 3 5 0.73 "0.093 to 3.1"
expect_pass "5 windows against 3: p = 0.73, a ratio of 0.32 to 11" paired "$scratch/five_three" 5 3 0.73 "0.32 to 11"

# 1 upset in 3 windows: the lower bound solves 1 - (1 - p)^3 = 0.025, p = 1 - 0.975^(1/3) = 0.84 %, and the upper
# (1 - p)^3 + 3 p (1 - p)^2 = 0.025, p = 90.57 %
rate() {
    out=$(report "$scratch/run" "$scratch/under") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -q '^tt_025C_3v30  0.5  *1.5 V  *all-plain  *3  *1  *33.33 %  0.84 % to 90.57 %  ' ||
        { printf '%s\n' "$out" | grep '^tt_025C_3v30  0.5 '; return 1; }
}
expect_pass "the report gives each version's rate and interval" rate

# the cost table against hand counts, from the cells' own netlists, since unit tests run before extraction.
# all-plain has 21 inverters (2 transistors, 5.8608 um2), 27 NAND2 and 2 NOR2 gates (4, 9.768 um2), 3 buffers
# (6, 13.6752 um2) and 3 tie cells (2, 5.8608 um2), 182 transistors and 464.9568 um2. The reinforced version has 8
# Schmitt inverters (6, 15.6288 um2) in place of 8 inverters, 2 Schmitt NAND2 (10, 23.4432 um2) and 3 + 2
# reinforced NAND2 (8, 17.5824 um2) in place of 7 NAND2: 182 + 8 x 4 + 2 x 6 + 5 x 4 = 246 transistors, 35.2 %
# more, and 464.9568 + 8 x 9.768 + 2 x 13.6752 + 5 x 7.8144 = 609.5232 um2, 31.1 % more. Reinforced gates only
# has just the 5 reinforced NAND2: 182 + 5 x 4 = 202 transistors, 11.0 % more, and 464.9568 + 5 x 7.8144 =
# 504.0288 um2, 8.4 % more. Adding to the rounded 465.0 would give 504.1, a tenth too high
costs() {
    out=$(python3 study/report.py --netlists cells) || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -q '^all-plain  *182  *0.0 %  *465.0  *0.0 %  *none$' &&
        printf '%s\n' "$out" | grep -q '^reinforced gates only  *202  *11.0 %  *504.0  *8.4 %  *none$' &&
        printf '%s\n' "$out" | grep -q '^reinforced  *246  *35.2 %  *609.5  *31.1 %  *none$' ||
        { printf '%s\n' "$out" | head -n 10; return 1; }
}
expect_pass "transistors and area of all-plain, reinforced gates only and reinforced agree with the hand counts" costs

# the plot, read back: the window's index as printed, each output's span and levels in the two lower axes, and the
# coloured pixels of the middle axes left of its legend
drawn() {  # png report arguments...
    python3 - "$@" <<'PY'
import sys
sys.path.insert(0, "study")
import report
import matplotlib.image
import matplotlib.pyplot as plt

png = sys.argv[1]
if report.main(["--netlists", "cells", "--plot", "--png", png, *sys.argv[2:]]):
    sys.exit(1)
figure = plt.gcf()
for axis, version in zip(figure.axes[1:3], ("all-plain", "reinforced")):
    for line in axis.lines:
        if line.get_label() in ("GT", "EQ", "LT"):
            x, y = line.get_xdata(), line.get_ydata()
            print(f"{version} {line.get_label()} from {min(x):.2f} to {max(x):.2f} ns, "
                  f"{min(y):.2f} V to {max(y):.2f} V")
image = matplotlib.image.imread(png)
height, width = image.shape[:2]
box = figure.axes[1].get_position()
middle = image[int((1 - box.y1) * height) + 3:int((1 - box.y0) * height) - 3,
               int(box.x0 * width) + 3:int((box.x0 + 0.4 * box.width) * width)]
coloured = sum(1 for row in middle for pixel in row if max(pixel[:3]) - min(pixel[:3]) > 0.2)
print(f"coloured pixels {coloured}")
PY
}
# levels as tests/study/waves.py writes them: in window 1 of a batch's file (A = B = 15) EQ is high
shown() {  # png run expected_reinforced_eq report arguments...
    png=$1 run=$2 eq=$3
    shift 3
    out=$(drawn "$png" "$@") || { printf '%s\n' "$out" | grep '^study:'; return 1; }
    printf '%s\n' "$out" | grep -qx "study: window 4 of $run plotted in $png" &&
        printf '%s\n' "$out" | grep -qx 'all-plain EQ from 0.00 to 10.00 ns, 0.00 V to 3.30 V' &&
        printf '%s\n' "$out" | grep -qx 'all-plain GT from 0.00 to 10.00 ns, 0.00 V to 0.00 V' &&
        printf '%s\n' "$out" | grep -qx "reinforced EQ from 0.00 to 10.00 ns, $eq V to 3.30 V" &&
        printf '%s\n' "$out" | grep -q '^coloured pixels [1-9]' ||
        { printf '%s\n' "$out" | grep -e '^study:' -e ' from ' -e '^coloured'; return 1; }
}

# window 4 is window 1 of batch 1, where all-plain EQ falls to 0 V for 3 ns and reinforced holds
run_folder "$scratch/plot" batch=3 process=batch p=....U.
mkdir -p "$scratch/plot/b001"
python3 tests/study/waves.py "$scratch/plot/b001/batch_00003.txt" 10 3 p_eq:13:3:0
expect_pass "the window in which all-plain upsets and reinforced holds is drawn from its batch" shown \
    "$scratch/plot.png" "$scratch/plot" 3.30 --run "$scratch/plot" --settle "$scratch/under"

# one process a version: the reinforced file alone holds its EQ at 2.5 V, so the reinforced axes come from it
run_folder "$scratch/split" batch=3 p=....U.
mkdir -p "$scratch/split/b001"
python3 tests/study/waves.py "$scratch/split/b001/batch_00003_p.txt" 10 3 p_eq:13:3:0
python3 tests/study/waves.py "$scratch/split/b001/batch_00003_r.txt" 10 3 r_eq:13:3:2.5
expect_pass "a run folder of one process a version is drawn from its split waveforms" shown \
    "$scratch/split.png" "$scratch/split" 2.50 --run "$scratch/split" --settle "$scratch/under"
mkdir -p "$scratch/waves/b001"
cp "$scratch/split/b001/batch_00003_p.txt" "$scratch/split/b001/batch_00003_r.txt" "$scratch/waves/b001/"
expect_pass "a record of one process a version is drawn from the split waveforms in --waves" shown \
    "$scratch/record.png" tests/cases/study_record_version.txt 2.50 --run tests/cases/study_record_version.txt \
    --waves "$scratch/waves" --settle "$scratch/under"
rm "$scratch/waves/b001/batch_00003_r.txt"
expect_fail "a missing waveform fails with the hint to run its batch again" \
    "batch_00003_r.txt is missing: run batch 1 again with study/run.py run --rerun 1" \
    report tests/cases/study_record_version.txt "$scratch/under" --plot --waves "$scratch/waves" \
    --png "$scratch/missing.png"
run_folder "$scratch/together" p=U.U r=U.U
expect_fail "runs without such a window have nothing to plot" \
    "in which all-plain upsets and the reinforced version holds" \
    report "$scratch/together" "$scratch/under" --plot --png "$scratch/none.png"

# pilots: 3 upsets in 20 windows, and 5 windows in which only all-plain upset against 1 of Schmitt inputs only in
# 40, d = 15.00 %; the size is the sign test's, in steps of whole loops of the vector list and whole batches as
# study/run.py size takes them
pilots() {
    out=$(python3 study/report.py --netlists cells --pilot tests/cases/study_pilot_level.txt \
        --pilot tests/cases/study_pilot_pair.txt) || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -q '^tt_025C_3v30  0.5  *1.2 V  *20  *all-plain  *3 (15.0 %)  *8.0$' ||
        { printf '%s\n' "$out" | grep '^tt_025C_3v30'; return 1; }
}
expect_pass "a one-version pilot gives its upsets and rate" pilots
sized() {
    needed=$(python3 -c '
import math, sys
sys.path.insert(0, "study")
import count, deck, report
print(count.windows_for_power(6 / 40, report.SPLIT, report.ALPHA, report.POWER,
                              math.lcm(len(deck.VECTORS), report.BATCH)))') || return 1
    out=$(python3 study/report.py --netlists cells --pilot tests/cases/study_pilot_pair.txt) ||
        { echo "$out"; return 1; }
    pair="all-plain against Schmitt inputs only"
    printf '%s\n' "$out" | grep -q "^tt_025C_3v30  0.5  *1.5 V  *40  *$pair  *5 and 1  *15.00 %  *$needed  *32.0\$" ||
        { echo "expected $needed windows:"; printf '%s\n' "$out" | grep '^tt_025C_3v30'; return 1; }
}
expect_pass "a two-version pilot gives its one-sided windows, d and the windows needed" sized

settle_folder "$scratch/no_wrong"
python3 -c "
import json
path = '$scratch/no_wrong/summary.json'
summary = json.load(open(path))
del summary['settling']['all-plain']['wrong']
json.dump(summary, open(path, 'w'))"
expect_fail "a noiseless run without its wrong-side times fails" "no wrong-side times" \
    report "$scratch/run" "$scratch/no_wrong"

printf '{"corner": ' > "$scratch/run/summary.json"
expect_fail "a garbled summary fails" "is no summary" report "$scratch/run" "$scratch/under"
expect_fail "a missing summary fails" "cannot be read" report "$scratch/missing" "$scratch/under"

# node noise: the energy a window comes from the noiseless loop, since the injected current passes through the
# supplies. The run's own energy is 2 pJ a window in every version; the loop's 4 pJ for all-plain and 5 pJ for
# Schmitt inputs only, 25.0 % more. Only all-plain upsets in window 2 and only Schmitt inputs only holds a
# mid-level window in windows 0 and 1
run_folder "$scratch/node" versions=p,s place=node p=..U ms=MM.
settle_folder "$scratch/node_loop" versions=p,s energy_p=4 energy_s=5
node_tables() {
    out=$(report "$scratch/node" "$scratch/node_loop") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -q '^tt_025C_3v30  0.5  *150 uA  *all-plain  *3  *1  .*  0  *4.00  *0.0 %$' &&
        printf '%s\n' "$out" | grep -q '^tt_025C_3v30  0.5  *150 uA  *Schmitt inputs only  *3  *0  .*  2  *5.00  *25.0 %$' &&
        printf '%s\n' "$out" | grep -q '^Paired mid-level windows under node noise' &&
        printf '%s\n' "$out" | sed -n '/^Paired mid-level/,/^What the second/p' |
            grep -q '^tt_025C_3v30  0.5  *150 uA  *all-plain against Schmitt inputs only  *0  *2  *0.5$' &&
        printf '%s\n' "$out" | grep -q '^tt_025C_3v30, 0.5 ns grid, node noise 150 uA ' || { echo "$out"; return 1; }
}
expect_pass "a node-noise run takes its energy from its noiseless loop and pairs its mid-level windows" node_tables
run_folder "$scratch/input_mids" versions=p,s p=..U ms=MM.
settle_folder "$scratch/input_loop" versions=p,s
input_tables() {
    out=$(report "$scratch/input_mids" "$scratch/input_loop") || { echo "$out"; return 1; }
    ! printf '%s\n' "$out" | grep -q '^Paired mid-level windows' || { echo "$out"; return 1; }
}
expect_pass "an input-noise run has no table of paired mid-level windows" input_tables
settle_folder "$scratch/node_loop_bare" versions=p,s
expect_fail "a node-noise run whose noiseless loop gives no energy fails" "gives no energy" \
    report "$scratch/node" "$scratch/node_loop_bare"

summary
