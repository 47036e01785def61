#!/bin/sh
# the record of a study run: reading it, counting its batches, and going on with a run from it
. tests/lib.sh

good=tests/cases/study_record.txt
# the noiseless run that the report sets beside the record's 0.1 ns grid and 75 ns windows
mkdir "$scratch/settled"
cp tests/cases/study_settled.json "$scratch/settled/summary.json"
summed() {  # record
    python3 study/report.py --netlists cells --run "$1" --settle "$scratch/settled"
}
row() {  # record pattern
    out=$(summed "$1") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -q -- "$2" || { printf '%s\n' "$out"; return 1; }
}

# 3 all-plain upsets in 15 windows; 3 x 25 pJ over 15 windows is 5.00 pJ, and 60 pJ of Schmitt inputs only 4.00 pJ
expect_pass "a record's batches are counted" row "$good" \
    "^tt_025C_3v30  0.1  *1.5 V  *all-plain  *15 of 20  3  *20.00 %  .*  0  *5.00 "
expect_pass "energy a window is the batches' energy over their windows" row "$good" \
    "^tt_025C_3v30  0.1  *1.5 V  *Schmitt inputs only  15 of 20  1  *6.67 %  .*  0  *4.00 "
expect_pass "a mid-level window is counted apart" row "$good" "^tt_025C_3v30  0.1  *1.5 V  *reinforced  .*  0  *0.00 %  .*  1  "

# three batches of 100 s, two of them overlapping by 50 s: 5.0 minutes of ngspice in 4.2 minutes, in either order
expect_pass "ngspice time is summed and the wall time is the time covered" row "$good" \
    "^tt_025C_3v30, 0.1 ns grid, RTS 1.5 V  *5.0  *4.2  .*  abc1234, def5678, with uncommitted changes  "
{ sed -n 1,2p "$good"; sed -n '3,$p' "$good" | sort -r; } > "$scratch/reversed.txt"
expect_pass "batches in another order give the same times" row "$scratch/reversed.txt" \
    "^tt_025C_3v30, 0.1 ns grid, RTS 1.5 V  *5.0  *4.2  "

# the longest run of batches from batch 0 is counted, and a count beyond it fails
sed '4d' "$good" > "$scratch/gap.txt"
expect_pass "a record with batch 1 missing is counted up to batch 0" row "$scratch/gap.txt" \
    "all-plain  *5 of 20  2  "
sed '4s/^batch \(number=1 seed=2 start=5 deck=0123456789abcdef\) .*/failed \1 commit=abc1234 reason=the watchdog stopped it/' \
    "$good" > "$scratch/failed.txt"
expect_pass "a failed batch ends the count" row "$scratch/failed.txt" "all-plain  *5 of 20  2  "
windows() {  # record windows
    python3 -c "import sys; sys.path.insert(0, 'study'); import record; print(record.summary(sys.argv[1], int(sys.argv[2]))['windows'])" "$@"
}
expect_pass "fifteen windows are counted" windows "$good" 15
expect_fail "a count past a missing batch fails" "batch 1 has not run" windows "$scratch/gap.txt" 10
expect_fail "a count past a failed batch fails with its reason" "batch 1 failed: the watchdog stopped it" \
    windows "$scratch/failed.txt" 10
expect_fail "a count of no whole number of batches fails" "not a whole number of batches" windows "$good" 12

# lines it cannot read
garbled() {  # name message sed-script
    sed "$3" "$good" > "$scratch/garbled.txt"
    expect_fail "$1" "$2" summed "$scratch/garbled.txt"
}
garbled "a missing field fails" "lacks energy_f" '3s/ energy_f=3e-11//'
garbled "an unknown field fails" "has no field colour" '3s/$/ colour=red/'
garbled "a flag other than U fails" "upset_p=U.X.. is not 5 flags" '3s/upset_p=U.U../upset_p=U.X../'
garbled "a short flag string fails" "mid_r=.M.. is not 5 flags" '3s/mid_r=.M.../mid_r=.M../'
garbled "a batch recorded twice fails" "batch 1 is recorded twice" '5s/number=2 seed=3 start=10/number=1 seed=2 start=5/'
garbled "a seed out of step with the batch fails" "batch 2 has seed 4" '5s/seed=3/seed=4/'
garbled "an energy that is not finite fails" "energy_p=nan is not finite" '3s/energy_p=2.5e-11/energy_p=nan/'
garbled "a count that is no number fails" "points=many is no float" '3s/points=18000/points=many/'
garbled "a batch that ends before it began fails" "ended before it began" '3s/ended=1100.0/ended=900.0/'
garbled "a deck fingerprint that is not 16 hex digits fails" "is no fingerprint" '3s/deck=0123456789abcdef/deck=0123/'
garbled "a line of another kind fails" "no run, batch or failed line" '3s/^batch/batches/'
garbled "a second run line fails" "a second run line" '2p'
garbled "a record without its title line fails" "title line is missing" '1d'
garbled "a batch before the run line fails" "a batch before the run line" '2d'
garbled "a run line with a field missing fails" "the run line holds" '2s/ target=20//'
garbled "a word without an equals sign fails" "is no single key=value" '3s/ points=18000/ points 18000/'
garbled "a field without a value fails" "'energy_p=' is no single key=value" '3s/energy_p=2.5e-11/energy_p=/'
garbled "a field given twice fails" "'points=18000' is no single key=value" '3s/$/ points=18000/'
expect_fail "a missing record fails" "cannot be read" summed "$scratch/missing.txt"
sed '3s/ended=1100.0/ended=1000.0/' "$good" > "$scratch/instant.txt"
expect_pass "a batch that ends as it begins is read" windows "$scratch/instant.txt" 15

# a failed batch appended as a run records it, its reason on one line
cp "$good" "$scratch/appended.txt"
appended() {
    python3 - "$scratch/appended.txt" <<'PY'
import sys
sys.path.insert(0, "study")
import record
path = sys.argv[1]
record.append(path, record.failed_line(3, 4, 15, "0123456789abcdef", "abc1234",
                                       "b003/batch_00015.log:\n  the watchdog   stopped it"))
_, batches = record.read(path)
assert batches[3]["failed"], batches[3]
assert batches[3]["reason"] == "b003/batch_00015.log: the watchdog stopped it", batches[3]["reason"]
assert record.summary(path)["failures"] == ["batch 3 (seed 4): b003/batch_00015.log: the watchdog stopped it"]
PY
}
expect_pass "a failed batch appended to a record is read with its reason" appended

# the first runs' heads hold no grid, place, bypass or process
head_is() {  # record grid place bypass process
    python3 - "$@" <<'PY'
import sys
sys.path.insert(0, "study")
import record
head, _ = record.read(sys.argv[1])
got = [head[key] for key in ("grid", "place", "bypass", "process")]
assert got == sys.argv[2:], got
PY
}
expect_pass "a first run's head reads as 0.1 ns, input, no bypass and one process a batch" \
    head_is "$good" 0.1 input 0 batch
sed '2s/$/ grid=0.5 place=input bypass=1 process=version/' "$good" > "$scratch/head.txt"
expect_pass "a head that gives all four is read as given" head_is "$scratch/head.txt" 0.5 input 1 version
head_garbled() {  # name message sed-script
    sed "$3" "$scratch/head.txt" > "$scratch/garbled.txt"
    expect_fail "$1" "$2" summed "$scratch/garbled.txt"
}
garbled "a head with only some of grid, place, bypass and process fails" "the run line holds" '2s/$/ grid=0.5 bypass=1/'
head_garbled "a bypass other than 0 or 1 fails" "bypass=2 is neither 0 nor 1" '2s/bypass=1/bypass=2/'
head_garbled "a process other than batch or version fails" "process=other is neither batch nor version" \
    '2s/process=version/process=other/'
head_garbled "an unknown version fails" "versions p,x are not distinct prefixes" '2s/versions=p,s,r,f/versions=p,x/'
head_garbled "a negative amplitude fails" "amplitude=-1.5 is below 0" '2s/amplitude=1.5/amplitude=-1.5/'
head_garbled "a window of 0 fails" "window=0 is not above 0" '2s/window=75/window=0/'

# going on with a run from its record, without ngspice: the run line and every recorded batch's deck are checked
deck_of() {  # batch-number
    python3 - "$1" <<'PY'
import sys
sys.path.insert(0, "study")
import run
args = run.argparse.Namespace(limits="signoff/zh33.limits.toml", corner="tt_025C_3v30",
                              block="block/netlist/comparator_reinforced.v", liberty="lib/zh33__tt_025C_3v30.lib",
                              netlists="cells", versions="p,s,r,f", grid=0.5, place="input", bypass=1,
                              process="version", amplitude=1.5, window=75, batch=5, seed=1,
                              points=run.POINTS_PER_WINDOW)
corner, design, netlists = run.setup(args)
plan = run.Plan(args, corner, design, netlists, run.window_of(args))
print(plan.fingerprint(int(sys.argv[1])))
PY
}
first=$(deck_of 0)
second=$(deck_of 1)
sed -n 1,4p "$good" | sed "2s/target=20/target=10/; 2s/\$/ grid=0.5 place=input bypass=1 process=version/;
    3s/deck=0123456789abcdef/deck=$first/; 4s/deck=0123456789abcdef/deck=$second/" > "$scratch/resume.txt"
resume() {  # record [more arguments]
    record=$1
    shift
    python3 study/run.py run --netlists cells --corner tt_025C_3v30 --amplitude 1.5 --window 75 --batch 5 --seed 1 \
        --windows 10 --versions p,s,r,f --grid 0.5 --bypass 1 --process version --record "$record" \
        --work "$scratch/resume" "$@"
}
resumed() {
    out=$(resume "$scratch/resume.txt") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -qx "study: 0 of 2 batches to run, 2 recorded in $scratch/resume.txt" &&
        printf '%s\n' "$out" | grep -qx "tt_025C_3v30_1p5_p_upsets = 3" || { echo "$out"; return 1; }
}
expect_pass "a run whose batches are all recorded runs nothing and counts the record" resumed
expect_pass "another batch gives another deck fingerprint" test "$first" != "$second"
# the noiseless loop at the run's corner, grid and window: a 75 ns window allows 7.5 ns on the wrong side, and
# 80 % of it is 6 ns; all-Schmitt's worst window is given in ns, every other version's at 2 ns
noiseless() {  # file worst_ns [key=value ...]: window, grid, upsets of all-Schmitt, versions
    python3 - "$@" <<'PY'
import json, sys
path, worst, *words = sys.argv[1:]
given = dict(word.split("=", 1) for word in words)
names = {"p": "all-plain", "s": "Schmitt inputs only", "r": "reinforced", "f": "all-Schmitt"}
settling = {}
for prefix in given.get("versions", "p,s,r,f").split(","):
    wrong = [2e-9] * 10
    if prefix == "f":
        wrong[6] = float(worst) * 1e-9
    settling[names[prefix]] = {"time": 1e-9, "where": "EQ at A = 0, B = 0", "wrong": wrong,
                               "upsets": int(given.get("upsets", 0)) if prefix == "f" else 0}
json.dump({"corner": "tt_025C_3v30", "grid": float(given.get("grid", 0.5)) * 1e-9,
           "window": float(given.get("window", 75)) * 1e-9, "settling": settling}, open(path, "w"))
PY
}
noiseless "$scratch/under.json" 5.99
noiseless "$scratch/over.json" 6.01
noiseless "$scratch/upset.json" 2 upsets=1
noiseless "$scratch/short.json" 5.99 window=70
noiseless "$scratch/coarse.json" 5.99 grid=0.1
noiseless "$scratch/lacking.json" 5.99 versions=p,s,r
printf '{"corner": ' > "$scratch/garbled.json"
settled_run() {
    out=$(resume "$scratch/resume.txt" --settled "$scratch/under.json") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -qx "study: 0 of 2 batches to run, 2 recorded in $scratch/resume.txt" || { echo "$out"; return 1; }
}
expect_pass "a run whose noiseless loop holds 5.99 ns of the 6 ns goes on" settled_run
expect_fail "a run whose noiseless loop has 6.01 ns on the wrong side is refused" \
    "too short at tt_025C_3v30: all-Schmitt spends 6.01 ns on the wrong side" \
    resume "$scratch/resume.txt" --settled "$scratch/over.json"
expect_fail "a run whose noiseless loop counts an upset is refused" "all-Schmitt upsets 1 windows without noise" \
    resume "$scratch/resume.txt" --settled "$scratch/upset.json"
expect_fail "a noiseless loop at another window is refused" "with 70 ns windows, not of this run" \
    resume "$scratch/resume.txt" --settled "$scratch/short.json"
expect_fail "a noiseless loop on another grid is refused" "on 0.1 ns with 75 ns windows, not of this run" \
    resume "$scratch/resume.txt" --settled "$scratch/coarse.json"
expect_fail "a noiseless loop without one of the run's versions is refused" "holds no noiseless loop of all-Schmitt" \
    resume "$scratch/resume.txt" --settled "$scratch/lacking.json"
expect_fail "a garbled noiseless summary is refused" "is no summary" \
    resume "$scratch/resume.txt" --settled "$scratch/garbled.json"
expect_fail "a missing noiseless summary is refused" "cannot be read" \
    resume "$scratch/resume.txt" --settled "$scratch/none.json"

sed "4s/deck=$second/deck=$first/" "$scratch/resume.txt" > "$scratch/stale.txt"
expect_fail "a recorded batch from another deck fails the run" "batches 1 of .* were run from another deck" \
    resume "$scratch/stale.txt"
expect_fail "a record of another run fails" "amplitude 1.5 in the record, 0.75 asked" \
    python3 study/run.py run --netlists cells --corner tt_025C_3v30 --amplitude 0.75 --window 75 --batch 5 --seed 1 \
        --windows 10 --record "$scratch/resume.txt" --work "$scratch/resume"
sed "4s/^batch \(number=1 seed=2 start=5 deck=[0-9a-f]*\) .*/failed \1 commit=abc1234 reason=ngspice exited with 1/" \
    "$scratch/resume.txt" > "$scratch/resume_failed.txt"
expect_fail "a batch that failed when it ran fails the run" "batch 1 (seed 2) failed when it ran: ngspice exited with 1" \
    resume "$scratch/resume_failed.txt"
expect_fail "a record on another grid fails" "grid 0.5 in the record, 0.1 asked" resume "$scratch/resume.txt" --grid 0.1
expect_fail "a record of one process a version fails a run of one process a batch" \
    "process version in the record, batch asked" resume "$scratch/resume.txt" --process batch
sed -n 1,2p "$scratch/resume.txt" | sed '2s/versions=p,s,r,f/versions=p/' > "$scratch/plain.txt"
expect_fail "a record of all-plain alone is another run than one of two versions" \
    "versions p in the record, p,s asked" resume "$scratch/plain.txt" --versions p,s
sed 4d "$scratch/resume.txt" > "$scratch/gap_resume.txt"
expect_fail "a batch run again must be recorded" "batches 1 are not recorded" resume "$scratch/gap_resume.txt" --rerun 1
expect_fail "a batch outside the run cannot be run again" "not 2" resume "$scratch/resume.txt" --rerun 2
expect_fail "a garbled list of batches fails" "is no list of batch numbers" resume "$scratch/resume.txt" --rerun one
expect_fail "running again needs a record" "no --record is given" \
    python3 study/run.py run --netlists cells --windows 10 --batch 5 --window 75 --rerun 0 --work "$scratch/resume"

# a stopped run's finished batch 1, windows 3 to 5 of a run from seed 7, added to a record that holds batch 0,
# after its files are checked against the deck
stopped=$scratch/stopped
python3 study/run.py deck --netlists cells --work "$stopped/b001" --start 3 --windows 3 --window 10 --amplitude 1.5 \
    --seed 8 --process batch > /dev/null
sed 's/^study: done batch_00000$/study: done batch_00003/' tests/cases/study_batch.log > "$stopped/b001/batch_00003.log"
# GT of window 5 low for 3 ns, the waveform from 30 ns on
python3 tests/study/waves.py "$scratch/six.txt" 10 6 p_gt:54:3:0
awk 'NR == 1 { print; next } $1 >= 2.9999e-8 { $1 = sprintf("%.9e", $1 - 3e-8); print }' "$scratch/six.txt" \
    > "$stopped/b001/batch_00003.txt"
{
    sed -n 1p "$good"
    echo "run corner=tt_025C_3v30 amplitude=1.5 window=10 batch=3 seed=7 target=9 versions=p,s,g,r,f grid=0.5 place=input bypass=1 process=batch"
    printf 'batch number=0 seed=7 start=0 deck=0123456789abcdef points=3000 began=1000.0 ended=1060.0 commit=abc1234'
    printf ' ngspice=ngspice-45'
    for prefix in p s g r f; do
        printf ' upset_%s=... mid_%s=... energy_%s=3.3e-12' $prefix $prefix $prefix
    done
    echo
} > "$scratch/stopped.rec"
collected() {  # work record
    python3 study/run.py collect --netlists cells --corner tt_025C_3v30 --amplitude 1.5 --window 10 --batch 3 --seed 7 \
        --windows 9 --process batch --made-at abc1234 --work "$1" --record "$2"
}
added() {
    out=$(collected "$stopped" "$scratch/stopped.rec") || { echo "$out"; cat "$scratch/stopped.rec"; return 1; }
    printf '%s\n' "$out" | grep -qx "study: batch 1 added to $scratch/stopped.rec" &&
        grep -q '^batch number=1 seed=8 start=3 .* commit=abc1234 .* upset_p=\.\.U mid_p=\.\.\. ' "$scratch/stopped.rec" &&
        printf '%s\n' "$out" | grep -qx "study: tt_025C_3v30, telegraph amplitude 1.5 V, 6 of 9 windows of 10 ns in 2 batches, .* s" ||
        { echo "$out"; cat "$scratch/stopped.rec"; return 1; }
}
expect_pass "a finished batch is added to the record with its own seed and counted, the unfinished one left out" added
again() {
    out=$(collected "$stopped" "$scratch/stopped.rec") || { echo "$out"; return 1; }
    ! printf '%s\n' "$out" | grep -q "added" && test "$(grep -c '^batch' "$scratch/stopped.rec")" -eq 2 || { echo "$out"; return 1; }
}
expect_pass "a batch already recorded is not added again" again
cp -r "$stopped" "$scratch/edited"
echo "* edited" >> "$scratch/edited/b001/batch_00003.cir"
expect_fail "a batch whose files differ from this tree's deck is refused" "was run from another deck" \
    collected "$scratch/edited" "$scratch/edited.rec"

# two batches of one window stopped by the watchdog: each is recorded as failed with its own seed and deck
fingerprint() {  # start seed
    python3 study/run.py deck --netlists cells --versions p --windows 1 --points 30 --start "$1" --seed "$2" \
        --work "$scratch/deck_$1" | sed -n 's/.* fingerprint //p'
}
python3 study/run.py run --netlists cells --versions p --windows 2 --batch 1 --points 30 --seed 5 --jobs 2 \
    --record "$scratch/watchdog.rec" --work "$scratch/watchdog" > "$scratch/watchdog.out" 2>&1
stopped_both() {
    for batch in "0 5 0" "1 6 1"; do
        set -- $batch
        grep -q "^failed number=$1 seed=$2 start=$3 deck=$(fingerprint "$3" "$2") commit=[^ ]* reason=.* the watchdog stopped the transient after 30 time points" \
            "$scratch/watchdog.rec" || { cat "$scratch/watchdog.out" "$scratch/watchdog.rec"; return 1; }
    done
}
expect_pass "a batch stopped by the watchdog is recorded as failed with its seed and deck" stopped_both

# a noiseless run's waveforms read again into a work folder that does not exist yet
python3 tests/study/waves.py "$scratch/clean.txt" 20 10
settled() {
    python3 study/run.py settle --wave "$scratch/clean.txt" --log tests/cases/study_settle.log --work "$scratch/a/b/c" \
        --process batch > /dev/null &&
    python3 - "$scratch/a/b/c/summary.json" <<'PY'
import json, sys
summary = json.load(open(sys.argv[1]))
assert (summary["grid"], summary["window"]) == (0.5e-9, 20e-9), summary
assert {version: figures["upsets"] for version, figures in summary["settling"].items()} == {
    "all-plain": 0, "Schmitt inputs only": 0, "reinforced gates only": 0, "reinforced": 0, "all-Schmitt": 0}
PY
}
expect_pass "a noiseless run is summed into a new work folder" settled

summary
