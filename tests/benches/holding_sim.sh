#!/bin/sh
# holding current in ngspice: the hand calculation, the design review's figures, and the datasheet's table at both corners
. tests/lib.sh

run=build/tests/holding
rm -rf "$run"
mkdir -p "$run"

# every logic cell at tt_025C_3v30 and ss_125C_3v30, with the lone devices at tt_025C_3v30
corners=tt_025C_3v30,ss_125C_3v30
start=$(date +%s)
python3 benches/holding.py --netlists build/extracted --corners "$corners" --work "$run/bench" > "$run/bench.txt" 2>&1
bench_rc=$?
echo "     sessions at $corners: $(($(date +%s) - start)) s"
expect_pass "bench runs" sh -c "test $bench_rc -eq 0 || { cat $run/bench.txt; exit 1; }"

# the inverter's current at Y = VPWR/2 against its own PMOS (Y high) and NMOS (Y low) simulated alone at that
# bias, within 5 %. the two devices lie 17 % apart, so the check also stops the two states swapped
for state in high low; do
    expect_pass "hand calculation: zh33_inv_1 Y $state within 5 % of its lone device" \
        grep -q "^holding: tt_025C_3v30 zh33_inv_1 Y $state [0-9.]* uA, lone [NP]MOS [0-9.]* uA, [0-9.]* % apart, agree\$" \
        "$run/bench.txt"
done
grep '^holding: tt_025C_3v30 zh33_inv_1 Y ' "$run/bench.txt" | sed 's/^/     /'
apart() {
    awk '/^holding: tt_025C_3v30 zh33_inv_1 Y (high|low) / { lone[$5] = $10 }
        END {
            if (!("high" in lone) || !("low" in lone)) { print "no lone device of each state"; exit 1 }
            d = (lone["low"] - lone["high"]) / lone["high"]
            if (d < 0) d = -d
            printf "lone PMOS %s uA, lone NMOS %s uA, %.1f %% apart\n", lone["high"], lone["low"], d * 100
            exit d <= 0.05
        }' "$run/bench.txt"
}
expect_pass "hand calculation: the lone PMOS and NMOS more than 5 % apart, so swapped states fail" apart

# the design review's figures on the extracted cells at tt_025C_3v30, each at the review's own input vector, within
# 5 %. the review gives whole microamps, which is 3.6 % at its smallest figure of 14 uA, and 5 % still stops a
# factor of 2 and the 17 % between the inverter's two states
review() {  # cell state vector microamps
    awk -v name="$1_$2_$3_ua" -v review="$4" '
        $1 == "tt_025C_3v30" && $2 == name { found = $4 }
        END {
            if (found == "") { print "no figure " name; exit 1 }
            d = (found - review) / review
            printf "%.2f uA against the review'"'"'s %s uA, %+.1f %%\n", found, review, d * 100
            exit (d > 0.05 || d < -0.05)
        }' "$run/bench.txt"
}
while read -r cell state vector microamps words; do
    expect_pass "review: $cell $words" review "$cell" "$state" "$vector" "$microamps"
done <<'EOF'
zh33_inv_1 high a0 202 Y high (A = 0)
zh33_inv_1 low a1 244 Y low (A = 1)
zh33_nand2_1 high a0b0 404 Y high (A = B = 0)
zh33_nand2_1 low a1b1 143 Y low (A = B = 1)
zh33_rnand2_c0y1_1 low a1b1ctrl1 86 Y low (A = B = CTRL = 1)
zh33_rnand2_c0y1_1 guard a1b1ctrl0 14 Y high (A = B = 1, CTRL = 0)
EOF
# the review's Schmitt figures lie 22 % to 75 % below the bench's. The current ramp below, a second method, agrees
# with the bench, and how the review took its figures is not known
while read -r cell state vector microamps words; do
    listed_miss "review: $cell $words" "the review's figure disagrees with the bench and with a current ramp" \
        review "$cell" "$state" "$vector" "$microamps"
done <<'EOF'
zh33_schmitt_inv_1 high a0 59 Y high (A = 0)
zh33_schmitt_inv_1 low a1 73 Y low (A = 1)
zh33_schmitt_nand2_1 high a0b0 110 Y high (A = B = 0)
zh33_schmitt_nand2_1 low a1b1 21 Y low (A = B = 1)
EOF

# a second method for the Schmitt inverter: a current ramped from 0 to 300 uA over 30 us out of (or into) its
# output at tt_025C_3v30 crosses VPWR/2 at the bench's figure within 2 %, for each state
ramp() {
    mkdir -p "$run/ramp"
    cat > "$run/ramp/ramp.sp" <<EOF
* current ramp into the output of zh33_schmitt_inv_1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $(pwd)/build/extracted/zh33_schmitt_inv_1.spice
.temp 25
vdd vdd 0 3.3
xhigh 0 0 0 vdd vdd yhigh zh33_schmitt_inv_1
xlow vdd 0 0 vdd vdd ylow zh33_schmitt_inv_1
ihigh yhigh 0 pwl(0 0 30u 300u)
ilow 0 ylow pwl(0 0 30u 300u)
chigh yhigh 0 10f
clow ylow 0 10f
.control
tran 10n 30u
meas tran high when v(yhigh)=1.65 fall=1
meas tran low when v(ylow)=1.65 rise=1
echo "ramp: high = $&high"
echo "ramp: low = $&low"
.endc
.end
EOF
    python3 - "$run" <<'PY'
import re, sys
from pathlib import Path
sys.path.insert(0, "benches")
import spice
run = Path(sys.argv[1])
spice.run_decks(run / "ramp", ["ramp.sp"], [])
figures = spice.read_figures(run / "ramp" / "ngspice.log", "ramp", ["high", "low"])
bench = dict(re.findall(r"(?m)^tt_025C_3v30 zh33_schmitt_inv_1_(high_a0|low_a1)_ua = (\S+)$",
                        (run / "bench.txt").read_text()))
bad = 0
for state, key in (("high", "high_a0"), ("low", "low_a1")):
    ramped = figures[state] / 30e-6 * 300
    print(f"Y {state}: {ramped:.1f} uA by the ramp, {float(bench[key]):.1f} uA by the bench")
    bad += abs(ramped / float(bench[key]) - 1) > 0.02
sys.exit(bad)
PY
}
expect_pass_shown "a current ramp moves the Schmitt inverter's output to VPWR/2 at the bench's figure, both states" ramp

# each Schmitt state's transient at each corner says whether the output came back
said() {
    count=$(grep -c -E '^holding: (tt_025C_3v30|ss_125C_3v30) zh33_schmitt_(inv|nand2)_1 Y (high|low): (back within|not back)' \
        "$run/bench.txt")
    [ "$count" -eq 8 ] || { echo "$count of 8 Schmitt states said whether the output came back"; return 1; }
}
expect_pass "every Schmitt state's transient says whether its output came back" said

# the committed table against the log just written, the line that names the run left out
expect_pass_shown "doc/datasheet.rst holds the holding current tables that the bench writes now at $corners" \
    python3 benches/holding.py --netlists build/extracted --corners "$corners" --log "$run/bench/ngspice.log" \
        --work "$run/held" --against doc/datasheet.rst
expect_pass_shown "doc/study.rst holds the holding current tables that the bench writes now at $corners" \
    python3 benches/holding.py --netlists build/extracted --corners "$corners" --log "$run/bench/ngspice.log" \
        --work "$run/held_study" --against doc/study.rst

summary
