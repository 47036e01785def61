#!/bin/sh
# the upset counter, the settling measure and the interval, on synthetic waveforms and logs
. tests/lib.sh

waves="python3 tests/study/waves.py"
log=tests/cases/study_batch.log
# three windows of 10 ns: A = 0, B = 0 (EQ), A = 15, B = 15 (EQ) and A = 15, B = 0 (GT)
count() {  # wave [log [time points a window]]
    python3 study/run.py count --window 10 --windows 3 --wave "$1" --log "${2:-$log}" --points "${3:-10000}"
}
figure() {  # name expected wave
    out=$(count "$3") || { printf '%s\n' "$out"; return 1; }
    got=$(printf '%s\n' "$out" | sed -n "s/^$1 = //p")
    [ "$got" = "$2" ] || { printf '%s = %s, expected %s\n%s\n' "$1" "$got" "$2" "$out"; return 1; }
}
y=$(python3 -c "
import sys; sys.path.insert(0, 'study')
import deck
design = deck.read_design('block/netlist/comparator_reinforced.v', 'lib/zh33__tt_025C_3v30.lib')
print([item for _, item, kind in deck.watched(design) if kind == 'reinforced'][0])")

$waves "$scratch/clean.txt" 10 3
expect_pass "a clean waveform holds in every version" figure p_upsets 0 "$scratch/clean.txt"
expect_pass "a clean waveform has no mid-level window" figure r_mid 0 "$scratch/clean.txt"

# GT of window 2 low for just over and just under a tenth of the window
$waves "$scratch/over.txt" 10 3 p_gt:24:1.02:0
$waves "$scratch/under.txt" 10 3 p_gt:24:0.98:0
expect_pass "wrong for 10.2 % of a window is an upset" figure p_upsets 1 "$scratch/over.txt"
expect_pass "wrong for 9.8 % of a window is none" figure p_upsets 0 "$scratch/under.txt"
expect_pass "an upset of all-plain leaves the reinforced version held" figure r_upsets 0 "$scratch/over.txt"

# two outputs wrong in one window, one window counted
$waves "$scratch/two.txt" 10 3 s_eq:12:3:0 s_gt:14:2:3.3
expect_pass "two wrong outputs in one window count once" figure s_upsets 1 "$scratch/two.txt"

# two outputs, one over and one under the tenth, in both orders
$waves "$scratch/gt_first.txt" 10 3 f_gt:2:1.5:3.3 f_lt:5:0.5:3.3
$waves "$scratch/lt_first.txt" 10 3 f_gt:2:0.5:3.3 f_lt:5:1.5:3.3
expect_pass "the longer wrong output decides, GT the longer" figure f_upsets 1 "$scratch/gt_first.txt"
expect_pass "the longer wrong output decides, LT the longer" figure f_upsets 1 "$scratch/lt_first.txt"

# one output wrong in two windows, two windows counted
$waves "$scratch/spread.txt" 10 3 p_eq:3:2:0 p_eq:13:2:0
expect_pass "an output wrong in two windows counts twice" figure p_upsets 2 "$scratch/spread.txt"

# a mid-level pulse at half VPWR on a reinforced gate's Y
$waves "$scratch/mid_over.txt" 10 3 "$y:4:1.02:1.65"
$waves "$scratch/mid_under.txt" 10 3 "$y:4:0.98:1.65"
expect_pass "a mid-level pulse of 1.02 ns is counted" figure r_mid 1 "$scratch/mid_over.txt"
expect_pass "a mid-level pulse of 0.98 ns is not" figure r_mid 0 "$scratch/mid_under.txt"
expect_pass "a mid-level pulse on Y is no upset" figure r_upsets 0 "$scratch/mid_over.txt"

# two pulses in one window, the long one first and last, and two short ones that do not add up
$waves "$scratch/mid_long_first.txt" 10 3 "$y:2:1.1:1.65" "$y:5:0.6:1.65"
$waves "$scratch/mid_long_last.txt" 10 3 "$y:2:0.6:1.65" "$y:5:1.1:1.65"
$waves "$scratch/mid_apart.txt" 10 3 "$y:2:0.6:1.65" "$y:3:0.6:1.65"
expect_pass "the longest pulse decides, first" figure r_mid 1 "$scratch/mid_long_first.txt"
expect_pass "the longest pulse decides, last" figure r_mid 1 "$scratch/mid_long_last.txt"
expect_pass "two pulses of 0.6 ns apart are not one of 1.2 ns" figure r_mid 0 "$scratch/mid_apart.txt"

# an output at 1.8 V, on the right side of half VPWR and inside the mid band, for 1.02 ns: a mid-level window
# and no upset
$waves "$scratch/mid_output.txt" 10 3 s_eq:4:1.02:1.8
expect_pass "a mid-level output is counted apart" figure s_mid 1 "$scratch/mid_output.txt"
expect_pass "a mid-level output on the right side is no upset" figure s_upsets 0 "$scratch/mid_output.txt"

# inputs that must fail
printf 'time v(p_gt)\n0 0\n1e-9 zz\n' > "$scratch/garbled.txt"
head -n 400 "$scratch/clean.txt" > "$scratch/short.txt"
cut -d ' ' -f 1-5 "$scratch/clean.txt" > "$scratch/columns.txt"
expect_fail "a missing waveform fails" "cannot be read" count "$scratch/none.txt"
expect_fail "a garbled waveform fails" "garbled number" count "$scratch/garbled.txt"
expect_fail "a waveform short of the last window fails" "short of the last window" count "$scratch/short.txt"
expect_fail "a waveform without a watched node fails" "has no vector" count "$scratch/columns.txt"
# the log's transient stops at 12 ns after 30 time points: a watchdog stop with a limit of 10 a window, and a
# transient that ended early without one with a limit of 11
expect_fail "a batch stopped by its watchdog fails" "the watchdog stopped the transient after 30 time points" \
    count "$scratch/clean.txt" tests/cases/study_watchdog.log 10
expect_fail "a batch that ended early under the watchdog's limit fails, and is not called a watchdog stop" \
    "the transient ended at 12.000 ns of 30.000 ns after 30 time points, under the watchdog's limit of 33" \
    count "$scratch/clean.txt" tests/cases/study_watchdog.log 11
expect_fail "a batch whose transient stopped on an ngspice error fails" "ngspice reports: doAnalyses: TRAN:  Timestep too small" \
    count "$scratch/clean.txt" tests/cases/study_timestep.log
expect_fail "a missing log fails" "cannot be read\|No such file" count "$scratch/clean.txt" "$scratch/none.log"

# a run stopped after its first batch of three windows: that batch is collected, and asking for a second fails
mkdir -p "$scratch/stopped/b000"
cp "$scratch/over.txt" "$scratch/stopped/b000/batch_00000.txt"
cp $log "$scratch/stopped/b000/batch_00000.log"
: > "$scratch/stopped/b000/batch_00000.sp"
collect() {  # windows
    python3 study/run.py collect --work "$scratch/stopped" --window 10 --batch 3 --windows "$1" --amplitude 1.5 --made-at abc1234
}
expect_pass "the finished batch of a stopped run is collected" sh -c \
    "python3 study/run.py collect --work $scratch/stopped --window 10 --batch 3 --windows 3 --amplitude 1.5 --made-at abc1234 |
     grep -qx 'tt_025C_3v30_1p5_p_upsets = 1'"
expect_fail "a batch that has not finished is not collected" "batch 1 .* has not finished" collect 6
expect_fail "a collected run names the commit it was started at" "needs --made-at" \
    python3 study/run.py collect --work "$scratch/stopped" --window 10 --batch 3 --windows 3

# settling in ten windows of 20 ns, from the 50 % point of the input edge at 0.55 ns into each window: GT of
# window 2 (A = 15, B = 0) held low until 3 ns and EQ of window 4 (A = 5, B = 10) held high until 5 ns, and the
# other way round. Each output then rises or falls through the 10 % band in 0.9 ps of its 1 ps edge, and crosses
# VPWR/2 0.5 ps into it, so the held output spends 5.000 ns on the wrong side from the start of its window. An
# output that follows its window 1 ps late spends 0.5 ps there
settle() {  # wave
    python3 study/run.py settle --work "$scratch/settle" --wave "$1" --log tests/cases/study_settle.log
}
$waves "$scratch/settle_eq.txt" 20 10 p_gt:40:3:0 p_eq:80:5:3.3
$waves "$scratch/settle_gt.txt" 20 10 p_gt:40:5:0 p_eq:80:3:3.3
expect_pass "the later output decides the settling time, EQ the later" sh -c \
    "python3 study/run.py settle --work $scratch/settle --wave $scratch/settle_eq.txt --log tests/cases/study_settle.log |
     grep -qx 'study: all-plain settles within 4.451 ns at tt_025C_3v30 (slowest: EQ at A = 5, B = 10), at most 5.000 ns on the wrong side'"
expect_pass "the later output decides the settling time, GT the later" sh -c \
    "python3 study/run.py settle --work $scratch/settle --wave $scratch/settle_gt.txt --log tests/cases/study_settle.log |
     grep -qx 'study: all-plain settles within 4.451 ns at tt_025C_3v30 (slowest: GT at A = 15, B = 0), at most 5.000 ns on the wrong side'"
expect_pass "a version that settles at once is given 0 ns" sh -c \
    "python3 study/run.py settle --work $scratch/settle --wave $scratch/settle_gt.txt --log tests/cases/study_settle.log |
     grep -q '^study: reinforced settles within 0.000 ns at tt_025C_3v30 (slowest: [GEL][TQ] at A = [0-9]*, B = [0-9]*), at most 0.001 ns on the wrong side$'"
$waves "$scratch/settle_never.txt" 20 10 p_gt:190:10:3.3
expect_fail "an output wrong at the end of its window fails" "ends its window at 3.3000 V" settle "$scratch/settle_never.txt"

# the Clopper-Pearson bounds against hand calculations: 0 of 1000 has 1 - 0.025^(1/1000) = 0.368 % above it,
# and 10 of 200 and 2 of 200 give the intervals 2.4 % to 9.0 % and 0.1 % to 3.6 %
interval() {  # upsets windows expected
    got=$(python3 study/run.py interval --upsets "$1" --windows "$2") || { echo "$got"; return 1; }
    [ "$got" = "$3" ] || { printf 'got "%s", expected "%s"\n' "$got" "$3"; return 1; }
}
expect_pass "0 of 1000 windows: 0.000 % to 0.368 %" interval 0 1000 "0.000 % to 0.368 %"
expect_pass "10 of 200 windows: 2.423 % to 9.003 %" interval 10 200 "2.423 % to 9.003 %"
expect_pass "2 of 200 windows: 0.121 % to 3.565 %" interval 2 200 "0.121 % to 3.565 %"
expect_fail "more upsets than windows fail" "is not a count" python3 study/run.py interval --upsets 3 --windows 2

summary
