#!/bin/sh
# the noise generator and the deck writer of the upset study, without ngspice
. tests/lib.sh

noise() {  # seed amplitude stop_ns out
    python3 study/noise.py --seed "$1" --amplitude "$2" --stop "$3" --out "$4"
}

# the same seed gives the same bytes, another seed another file
noise 7 1.5 200 "$scratch/seed7.pwl" > /dev/null
noise 7 1.5 200 "$scratch/seed7_again.pwl" > /dev/null
noise 8 1.5 200 "$scratch/seed8.pwl" > /dev/null
expect_pass "one seed gives byte-identical noise files" cmp "$scratch/seed7.pwl" "$scratch/seed7_again.pwl"
expect_fail "another seed gives another noise file" "differ" cmp "$scratch/seed7.pwl" "$scratch/seed8.pwl"

# every sample on the 0.1 ns grid
on_grid() {  # file
    awk 'NR > 1 && $2 != ")" {
        step = $2 / 1e-10
        if (step - int(step + 0.5) > 1e-6 || int(step + 0.5) - step > 1e-6 || int(step + 0.5) != NR - 2) {
            print "line " NR ": " $0; exit 1
        }
    }' "$1"
}
expect_pass "noise is sampled every 0.1 ns from 0" on_grid "$scratch/seed7.pwl"

# against hand calculations at an amplitude of 1 V over 50 us. Each trap is captured for 20 / (20 + 1000) of the
# time, so about q = 2 x 1.96 % = 3.9 % of the samples lie beyond 0.6 V, where the Gaussian alone puts 0.27 %.
# The other samples are Gaussian of sigma 0.2 V, and the median of |noise| is where they hold half of all samples:
# 0.2 V x the normal quantile of 0.5 + 0.25 / (1 - q) = 0.2 x 0.706 = 0.141 V
noise 1 1 50000 "$scratch/long.pwl" > /dev/null
statistics() {  # file
    python3 - "$1" <<'PY'
import statistics, sys
values = [float(line.split()[2]) for line in open(sys.argv[1]).readlines()[1:-1]]
median = statistics.median(abs(value) for value in values)
beyond = sum(abs(value) > 0.6 for value in values) / len(values)
print(f"median |noise| {median:.4f} V, beyond 0.6 V {beyond:.2%}")
sys.exit(0 if abs(median / 0.1413 - 1) < 0.05 and 0.02 < beyond < 0.07 else 1)
PY
}
expect_pass_shown "the noise's median and telegraph share agree with the hand calculation" statistics "$scratch/long.pwl"

expect_fail "a negative amplitude fails" "is not a level" noise 1 -0.5 10 "$scratch/bad.pwl"
expect_fail "a run of no whole number of steps fails" "not a whole number" noise 1 1 10.05 "$scratch/bad.pwl"

# one batch of three windows, written and not run
run=$scratch/deck
python3 study/run.py deck --netlists cells --work "$run" --windows 3 --window 75 --amplitude 1.5 --seed 3 > "$scratch/deck.txt" 2>&1
deck_rc=$?
expect_pass "the deck of a batch is written" sh -c "test $deck_rc -eq 0 || { cat $scratch/deck.txt; exit 1; }"
cir=$run/batch_00000.cir

# every input edge starts and ends half a noise step off the grid
off_grid() {
    sed -n 's/^vs[^ ]* [^ ]* 0 pwl(\(.*\))$/\1/p' "$cir" | awk '{
        for (i = 3; i <= NF; i += 2) {
            half = $i / 0.5e-10
            if (int(half + 0.5) % 2 != 1 || half - int(half + 0.5) > 1e-6 || int(half + 0.5) - half > 1e-6) {
                print "edge at " $i; bad = 1
            }
        }
        edges += (NF - 2) / 2
    } END { if (!edges) { print "no edges"; bad = 1 }; exit bad }'
}
expect_pass "every input edge lies half a noise step off the grid" off_grid
expect_pass "eight stimulus sources and eight noise files" sh -c \
    "test \$(grep -c '^vs' $cir) -eq 8 && test \$(grep -c '^\\.include .*_noise_.*\\.pwl' $cir) -eq 8"

# cells of each version: [version prefix] cell count
cells() {  # prefix cell expected
    got=$(grep -c "^x$1_.* $2\$" "$cir")
    [ "$got" -eq "$3" ] || { echo "$got of $2 in version $1, expected $3"; return 1; }
}
expect_pass "all-plain has plain inverters at its inputs" cells p zh33_inv_1 21
expect_pass "all-plain has no Schmitt or reinforced cell" sh -c "! grep -q '^xp_.* zh33_\\(schmitt\\|rnand2\\)' $cir"
expect_pass "Schmitt inputs only has its eight Schmitt inverters" cells s zh33_schmitt_inv_1 8
expect_pass "Schmitt inputs only has a plain core" sh -c "! grep -q '^xs_.* zh33_\\(schmitt_nand2\\|rnand2\\)' $cir"
expect_pass "reinforced keeps the block's three c0y1 gates" cells r zh33_rnand2_c0y1_1 3
expect_pass "reinforced keeps the block's two c1y0 gates" cells r zh33_rnand2_c1y0_1 2
expect_pass "all-Schmitt has every inverter a Schmitt inverter" cells f zh33_schmitt_inv_1 21
expect_pass "all-Schmitt has every NAND2 a Schmitt NAND2" cells f zh33_schmitt_nand2_1 27
expect_pass "all-Schmitt leaves the NOR2 gates plain" cells f zh33_nor2_1 2
expect_pass "each version has its own supply" sh -c "test \$(grep -c '^vvdd_[psrf] vdd_[psrf] 0 3.3\$' $cir) -eq 4"

# the reinforced core/_64_ takes CTRL from core/_08_, as the block does
expect_pass "CTRL of core/_64_ is on core/_08_" grep -q '^xr_core__64_ .*r_core__08_.* zh33_rnand2_c0y1_1$' "$cir"

expect_fail "a window of no whole number of noise steps fails" "not a whole number of noise steps" \
    python3 study/run.py deck --netlists cells --work "$scratch/bad" --windows 1 --window 75.05
expect_fail "an unknown corner fails" "has no corner nokit_025C_3v30" \
    python3 study/run.py deck --netlists cells --work "$scratch/bad" --windows 1 --corner nokit_025C_3v30

summary
