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
print([item for version, item, kind in deck.watched(design) if version == 'reinforced' and kind == 'reinforced'][0])")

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

# the mid band is open at both ends: 0.8 and 0.2 of 3.3 V are 2.64 V and 0.66 V, and 0.79 and 0.21 of it are
# 2.607 V and 0.693 V, each held flat on Y for 2 ns
$waves "$scratch/mid_top.txt" 10 3 "$y:4:2:2.64"
$waves "$scratch/mid_below_top.txt" 10 3 "$y:4:2:2.607"
$waves "$scratch/mid_bottom.txt" 10 3 "$y:4:2:0.66"
$waves "$scratch/mid_above_bottom.txt" 10 3 "$y:4:2:0.693"
expect_pass "Y held at 0.8 of VPWR is no mid-level window" figure r_mid 0 "$scratch/mid_top.txt"
expect_pass "Y held at 0.79 of VPWR is a mid-level window" figure r_mid 1 "$scratch/mid_below_top.txt"
expect_pass "Y held at 0.2 of VPWR is no mid-level window" figure r_mid 0 "$scratch/mid_bottom.txt"
expect_pass "Y held at 0.21 of VPWR is a mid-level window" figure r_mid 1 "$scratch/mid_above_bottom.txt"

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
    python3 study/run.py collect --work "$scratch/stopped" --window 10 --batch 3 --windows "$1" --amplitude 1.5 \
        --made-at abc1234 --process batch
}
expect_pass "the finished batch of a stopped run is collected" sh -c \
    "python3 study/run.py collect --work $scratch/stopped --window 10 --batch 3 --windows 3 --amplitude 1.5 --made-at abc1234 --process batch |
     grep -qx 'tt_025C_3v30_1p5_p_upsets = 1'"
expect_fail "a batch that has not finished is not collected" "batch 1 .* has not finished" collect 6
expect_fail "a collected run names the commit it was started at" "needs --made-at" \
    python3 study/run.py collect --work "$scratch/stopped" --window 10 --batch 3 --windows 3 --process batch

# the same batch run one process a version writes its deck, log and waveforms under batch_00000_p
mkdir -p "$scratch/split/b000"
cp "$scratch/over.txt" "$scratch/split/b000/batch_00000_p.txt"
sed 's/^study: done batch_00000$/study: done batch_00000_p/' $log > "$scratch/split/b000/batch_00000_p.log"
: > "$scratch/split/b000/batch_00000_p.sp"
expect_pass "the finished batch of a run of one process a version is collected" sh -c \
    "python3 study/run.py collect --work $scratch/split --window 10 --batch 3 --windows 3 --amplitude 1.5 --made-at abc1234 --versions p |
     grep -qx 'tt_025C_3v30_1p5_p_upsets = 1'"

# settling in ten windows of 20 ns, from the 50 % point of the input edge at 0.55 ns into each window: GT of
# window 2 (A = 15, B = 0) held low until 3 ns and EQ of window 4 (A = 5, B = 10) held high until 5 ns, and the
# other way round. Each output then rises or falls through the 10 % band in 0.9 ps of its 1 ps edge, and crosses
# VPWR/2 0.5 ps into it, so the held output spends 5.000 ns on the wrong side from the start of its window. An
# output that follows its window 1 ps late spends 0.5 ps there. Both held outputs are wrong for longer than the
# 2 ns allowance, so 2 of the 10 windows are upsets
settle() {  # wave
    python3 study/run.py settle --work "$scratch/settle" --wave "$1" --log tests/cases/study_settle.log
}
$waves "$scratch/settle_eq.txt" 20 10 p_gt:40:3:0 p_eq:80:5:3.3
$waves "$scratch/settle_gt.txt" 20 10 p_gt:40:5:0 p_eq:80:3:3.3
expect_pass "the later output decides the settling time, EQ the later" sh -c \
    "python3 study/run.py settle --work $scratch/settle --wave $scratch/settle_eq.txt --log tests/cases/study_settle.log |
     grep -qx 'study: all-plain settles within 4.451 ns at tt_025C_3v30 (slowest: EQ at A = 5, B = 10), at most 5.000 ns on the wrong side, 2 of 10 windows upset'"
expect_pass "the later output decides the settling time, GT the later" sh -c \
    "python3 study/run.py settle --work $scratch/settle --wave $scratch/settle_gt.txt --log tests/cases/study_settle.log |
     grep -qx 'study: all-plain settles within 4.451 ns at tt_025C_3v30 (slowest: GT at A = 15, B = 0), at most 5.000 ns on the wrong side, 2 of 10 windows upset'"
expect_pass "a version that settles at once is given 0 ns" sh -c \
    "python3 study/run.py settle --work $scratch/settle --wave $scratch/settle_gt.txt --log tests/cases/study_settle.log |
     grep -q '^study: reinforced settles within 0.000 ns at tt_025C_3v30 (slowest: [GEL][TQ] at A = [0-9]*, B = [0-9]*), at most 0.001 ns on the wrong side, 0 of 10 windows upset$'"
$waves "$scratch/settle_never.txt" 20 10 p_gt:190:10:3.3
expect_fail "an output wrong at the end of its window fails" "ends its window at 3.3000 V" settle "$scratch/settle_never.txt"

# a band of 3.0 V to 6.6 V on 1 ns samples: each waveform reaches an edge at 1 ns and stays in the band after, so
# it has settled at 1 ns, also when it ends on the edge
settling() {  # volts expected_ns
    python3 - "$@" <<'PY'
import sys
sys.path.insert(0, "study")
import count
values = [float(word) for word in sys.argv[1].split(",")]
times = [index * 1e-9 for index in range(len(values))]
got = f"{count.settling(times, values, 0.0, times[-1], 3.0, 6.6) * 1e9:.3f}"
if got != sys.argv[2]:
    sys.exit(f"settled at {got} ns, expected {sys.argv[2]} ns")
PY
}
expect_pass "a waveform on the lower edge of its band has settled" settling 0,3.0,3.0,3.3 1.000
expect_pass "a waveform on the upper edge of its band has settled" settling 9,6.6,6.6,4 1.000
expect_pass "a waveform that ends on the edge of its band has settled" settling 0,3.0,3.0 1.000

# windows of 7.5 ns: the allowance is 0.75 ns, and 80 % of it 0.6 ns
misses() {  # all-plain's wrong-side times in ns, comma separated [all-plain's noiseless upsets]
    python3 - "$@" <<'PY'
import sys
sys.path.insert(0, "study")
import count
times = [float(word) * 1e-9 for word in sys.argv[1].split(",") if word]
upsets = int(sys.argv[2]) if len(sys.argv) > 2 else 0
for line in count.window_misses({"all-plain": times, "reinforced": [0.1e-9, 0.3e-9]}, {"all-plain": upsets}, 7.5e-9):
    print(line)
PY
}
prints() {  # expected command...
    expected=$1
    shift
    got=$("$@") || { printf '%s\n' "$got"; return 1; }
    [ "$got" = "$expected" ] || { printf 'got "%s", expected "%s"\n' "$got" "$expected"; return 1; }
}
over="all-plain spends 0.61 ns on the wrong side without noise, over 80% of the 0.75 ns allowance"
expect_pass "0.61 ns on the wrong side in the first window is over the margin" prints "$over" misses 0.61,0.1,0.2
expect_pass "0.61 ns on the wrong side in the last window is over the margin" prints "$over" misses 0.1,0.2,0.61
expect_pass "0.59 ns on the wrong side in the first window is within the margin" prints "" misses 0.59,0.1,0.2
expect_pass "0.59 ns on the wrong side in the last window is within the margin" prints "" misses 0.1,0.2,0.59
expect_pass "a version that upsets without noise is named" prints "all-plain upsets 1 windows without noise" \
    misses 0.1,0.2 1
expect_fail "a version without wrong-side times fails" "gives all-plain no wrong-side times" misses ""
expect_fail "a noiseless run without versions fails" "holds no version" \
    python3 -c "import sys; sys.path.insert(0, 'study'); import count; count.window_misses({}, {}, 7.5e-9)"

# the sign test's power against the design review's 4,000 Monte Carlo runs of 550 windows at 35 and 17 upsets,
# 30 and 12 of them one-sided (d = 42/550, a split of 2.5 to 1), of which 54 % reached p < 0.01
power() {  # python statements, with count imported
    python3 -c "import sys, random; sys.path.insert(0, 'study'); import count
$1"
}
expect_pass "the exact power of the review's run is within 0.03 of 0.54" \
    power "exact = count.sign_power(550, 42 / 550, 2.5, 0.01); assert abs(exact - 0.54) < 0.03, exact"
# each window is drawn on its own, one-sided for the first version at 30/550 and for the second at 12/550
expect_pass "the exact power is within 0.04 of a seeded Monte Carlo of 4,000 runs" power "
draw, hits = random.Random(1), 0
for _ in range(4000):
    windows = draw.choices('abn', (30, 12, 508), k=550)
    hits += count.sign_test(windows.count('a'), windows.count('b')) < 0.01
exact = count.sign_power(550, 42 / 550, 2.5, 0.01)
assert abs(hits / 4000 - exact) < 0.04, (hits / 4000, exact)"
# about 70/d = 917 windows at a split of 2.5 to 1, in steps of 50: 850 falls short of 80 % and 900 reaches it
expect_pass "80 % power at d = 42/550 takes 900 windows in steps of 50" power "
assert count.windows_for_power(42 / 550, 2.5, 0.01, 0.8, 50) == 900
assert count.sign_power(850, 42 / 550, 2.5, 0.01) < 0.8 <= count.sign_power(900, 42 / 550, 2.5, 0.01)"
expect_pass "a split of 2 to 1 and of 1 to 2 have the same power" power "
first, second = count.sign_power(550, 42 / 550, 2, 0.01), count.sign_power(550, 42 / 550, 0.5, 0.01)
assert abs(first - second) < 1e-12, (first, second)"
expect_fail "d = 0 gives no size" "no window in which only one version" \
    power "count.windows_for_power(0.0, 2.5, 0.01, 0.8, 50)"

# a pilot of 20 windows in which only all-plain upsets in 6, only Schmitt inputs only in 2 and both in 1
pilot=tests/cases/study_pilot.txt
sized=$(python3 -c "import sys; sys.path.insert(0, 'study'); import count; print(count.windows_for_power(8 / 20, 2.0, 0.01, 0.8, 10))")
size() {  # pilot pair
    out=$(python3 study/run.py size --pilot "$1" --pair "$2") || { printf '%s\n' "$out"; return 1; }
    printf '%s\n' "$out" | grep -qx "windows = $sized" &&
        printf '%s\n' "$out" | grep -qx "study: the pilot of 20 windows has 6 windows in which only all-plain upset and 2 in which only Schmitt inputs only did, d = 40.00%" ||
        { printf '%s\n' "$out"; return 1; }
}
expect_pass "a pilot's one-sided windows size the run" size "$pilot" p,s
sed 's/upset_\([ps]\)=[U.]*/upset_\1=........../g' "$pilot" > "$scratch/pilot_even.txt"
expect_fail "a pilot without a one-sided window gives no size" "no window in which only one version" \
    python3 study/run.py size --pilot "$scratch/pilot_even.txt" --pair p,s
expect_fail "a missing pilot fails" "cannot be read" python3 study/run.py size --pilot "$scratch/none.txt" --pair p,s
expect_fail "a pair with a version the pilot lacks fails" "pair p,r" \
    python3 study/run.py size --pilot "$pilot" --pair p,r

# the Clopper-Pearson bounds against hand calculations: 0 of 1000 has 1 - 0.025^(1/1000) = 0.368 % above it,
# and 10 of 200 and 2 of 200 give the intervals 2.4 % to 9.0 % and 0.1 % to 3.6 %
interval() {  # upsets windows expected
    got=$(python3 study/run.py interval --upsets "$1" --windows "$2") || { echo "$got"; return 1; }
    [ "$got" = "$3" ] || { printf 'got "%s", expected "%s"\n' "$got" "$3"; return 1; }
}
expect_pass "0 of 1000 windows: 0.000 % to 0.368 %" interval 0 1000 "0.000 % to 0.368 %"
expect_pass "10 of 200 windows: 2.423 % to 9.003 %" interval 10 200 "2.423 % to 9.003 %"
expect_pass "2 of 200 windows: 0.121 % to 3.565 %" interval 2 200 "0.121 % to 3.565 %"
# 1 of 100 has 1 - 0.975^(1/100) = 0.025 % below it, and above it 5.446 %, where (1 - p)^100 + 100 p (1 - p)^99 = 0.025
expect_pass "1 of 100 windows: 0.025 % to 5.446 %" interval 1 100 "0.025 % to 5.446 %"
expect_fail "more upsets than windows fail" "is not a count" python3 study/run.py interval --upsets 3 --windows 2


# the cost of a window: 671 s over ten windows against 119 s over the same ten, 11.9 / 67.1 = 0.1773
costs() {  # folder seconds seeds
    mkdir -p "$1"
    printf '{"seeds": [%s], "windows": 10, "corner": "tt_025C_3v30", "batch_seconds": %s, "grid": 5e-10, "points": 38000, "versions": {"all-plain": {}}}\n' \
        "$3" "$2" > "$1/summary.json"
}
costs "$scratch/cost_first" 671 11
costs "$scratch/cost_now" 119 11
costs "$scratch/cost_other" 119 12
expect_pass "the second run's time a window over the first's" sh -c \
    "python3 study/run.py cost --run $scratch/cost_first --run $scratch/cost_now | grep -qx 'cost_ratio = 0.1773'"
expect_pass "the same two runs the other way round" sh -c \
    "python3 study/run.py cost --run $scratch/cost_now --run $scratch/cost_first | grep -qx 'cost_ratio = 5.6387'"
expect_fail "two batches of other seeds are not compared" "are not the same batch" \
    python3 study/run.py cost --run "$scratch/cost_first" --run "$scratch/cost_other"
expect_fail "one run alone is not compared" "given by --run twice" python3 study/run.py cost --run "$scratch/cost_first"
printf '{"seeds": ' > "$scratch/cost_garbled.json"
mkdir -p "$scratch/cost_garbled" && mv "$scratch/cost_garbled.json" "$scratch/cost_garbled/summary.json"
expect_fail "a garbled summary is not compared" "is no summary" \
    python3 study/run.py cost --run "$scratch/cost_first" --run "$scratch/cost_garbled"
expect_fail "a missing summary is not compared" "cannot be read" \
    python3 study/run.py cost --run "$scratch/cost_first" --run "$scratch/cost_none"

summary
