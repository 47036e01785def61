#!/bin/sh
# the record of a study run: reading it, counting its batches, and going on with a run from it
. tests/lib.sh

good=tests/cases/study_record.txt
summed() {  # record
    python3 study/report.py --netlists cells --run "$1"
}
row() {  # record pattern
    out=$(summed "$1") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -q -- "$2" || { printf '%s\n' "$out"; return 1; }
}

# 3 all-plain upsets in 15 windows; 3 x 25 pJ over 15 windows is 5.00 pJ, and 60 pJ of Schmitt inputs only 4.00 pJ
expect_pass "a record's batches are counted" row "$good" \
    "^tt_025C_3v30  1.5      all-plain            15 of 20  3       20.00 %  .*  0          5.00 "
expect_pass "energy a window is the batches' energy over their windows" row "$good" \
    "^tt_025C_3v30  1.5      Schmitt inputs only  15 of 20  1       6.67 %   .*  0          4.00 "
expect_pass "a mid-level window is counted apart" row "$good" "^tt_025C_3v30  1.5      reinforced  .*  0       0.00 %  .*  1  "

# three batches of 100 s, two of them overlapping by 50 s: 5.0 minutes of ngspice in 4.2 minutes, in either order
expect_pass "ngspice time is summed and the wall time is the time covered" row "$good" \
    "^tt_025C_3v30, RTS 1.5 V  5.0            4.2         abc1234, def5678, with uncommitted changes  "
{ sed -n 1,2p "$good"; sed -n '3,$p' "$good" | sort -r; } > "$scratch/reversed.txt"
expect_pass "batches in another order give the same times" row "$scratch/reversed.txt" \
    "^tt_025C_3v30, RTS 1.5 V  5.0            4.2  "

# the longest run of batches from batch 0 is counted, and a count beyond it fails
sed '4d' "$good" > "$scratch/gap.txt"
expect_pass "a record with batch 1 missing is counted up to batch 0" row "$scratch/gap.txt" \
    "all-plain            5 of 20  2  "
sed '4s/^batch \(number=1 seed=2 start=5 deck=0123456789abcdef\) .*/failed \1 commit=abc1234 reason=the watchdog stopped it/' \
    "$good" > "$scratch/failed.txt"
expect_pass "a failed batch ends the count" row "$scratch/failed.txt" "all-plain            5 of 20  2  "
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
expect_fail "a missing record fails" "cannot be read" summed "$scratch/missing.txt"

# going on with a run from its record, without ngspice: the run line and every recorded batch's deck are checked
deck_of() {  # batch-number
    python3 - "$1" <<'PY'
import sys
sys.path.insert(0, "study")
import run, record
from pathlib import Path
args = run.argparse.Namespace(limits="signoff/zh33.limits.toml", corner="tt_025C_3v30", block="block/netlist/comparator_reinforced.v",
                              liberty="lib/zh33__tt_025C_3v30.lib", netlists="cells")
corner, design, netlists = run.setup(args)
number = int(sys.argv[1])
_, _, texts = run.batch_files(corner, design, netlists, 5 * number, 5, 75e-9, 1 + number, 1.5, run.POINTS_PER_WINDOW)
print(record.fingerprint(texts, netlists))
PY
}
first=$(deck_of 0)
second=$(deck_of 1)
sed -n 1,4p "$good" | sed "s/target=20/target=10/; 3s/deck=0123456789abcdef/deck=$first/; 4s/deck=0123456789abcdef/deck=$second/" \
    > "$scratch/resume.txt"
resume() {  # record [more arguments]
    record=$1
    shift
    python3 study/run.py run --netlists cells --corner tt_025C_3v30 --amplitude 1.5 --window 75 --batch 5 --seed 1 \
        --windows 10 --record "$record" --work "$scratch/resume" "$@"
}
resumed() {
    out=$(resume "$scratch/resume.txt") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -qx "study: 0 of 2 batches to run, 2 recorded in $scratch/resume.txt" &&
        printf '%s\n' "$out" | grep -qx "tt_025C_3v30_1p5_p_upsets = 3" || { echo "$out"; return 1; }
}
expect_pass "a run whose batches are all recorded runs nothing and counts the record" resumed
expect_pass "another batch gives another deck fingerprint" test "$first" != "$second"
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
expect_fail "a record and a pilot of some versions fail together" "is for a pilot" resume "$scratch/resume.txt" --versions p
sed 4d "$scratch/resume.txt" > "$scratch/gap_resume.txt"
expect_fail "a batch run again must be recorded" "batches 1 are not recorded" resume "$scratch/gap_resume.txt" --rerun 1
expect_fail "a batch outside the run cannot be run again" "not 2" resume "$scratch/resume.txt" --rerun 2
expect_fail "a garbled list of batches fails" "is no list of batch numbers" resume "$scratch/resume.txt" --rerun one
expect_fail "running again needs a record" "no --record is given" \
    python3 study/run.py run --netlists cells --windows 10 --batch 5 --window 75 --rerun 0 --work "$scratch/resume"

# a stopped run's finished batch added to a record from its folder, after its files are checked against the deck
stopped=$scratch/stopped
python3 study/run.py deck --netlists cells --work "$stopped/b000" --windows 3 --window 10 --amplitude 1.5 --seed 1 > /dev/null
cp tests/cases/study_batch.log "$stopped/b000/batch_00000.log"
python3 tests/study/waves.py "$stopped/b000/batch_00000.txt" 10 3 p_gt:24:3:0
collected() {  # work record
    python3 study/run.py collect --netlists cells --corner tt_025C_3v30 --amplitude 1.5 --window 10 --batch 3 --seed 1 \
        --windows 6 --made-at abc1234 --work "$1" --record "$2"
}
added() {
    out=$(collected "$stopped" "$scratch/stopped.rec") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -qx "study: batch 0 added to $scratch/stopped.rec" &&
        grep -q '^batch number=0 seed=1 start=0 .* commit=abc1234 .* upset_p=\.\.U mid_p=\.\.\. ' "$scratch/stopped.rec" &&
        printf '%s\n' "$out" | grep -qx "study: tt_025C_3v30, telegraph amplitude 1.5 V, 3 of 6 windows of 10 ns in 1 batches, .* s" ||
        { echo "$out"; cat "$scratch/stopped.rec"; return 1; }
}
expect_pass "a finished batch is added to the record and counted, the unfinished one left out" added
again() {
    out=$(collected "$stopped" "$scratch/stopped.rec") || { echo "$out"; return 1; }
    ! printf '%s\n' "$out" | grep -q "added" && test "$(grep -c '^batch' "$scratch/stopped.rec")" -eq 1 || { echo "$out"; return 1; }
}
expect_pass "a batch already recorded is not added again" again
cp -r "$stopped" "$scratch/edited"
echo "* edited" >> "$scratch/edited/b000/batch_00000.cir"
expect_fail "a batch whose files differ from this tree's deck is refused" "was run from another deck" \
    collected "$scratch/edited" "$scratch/edited.rec"

summary
