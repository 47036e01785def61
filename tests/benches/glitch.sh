#!/bin/sh
# glitch figures and the hold study's log reader, on synthetic waveforms and logs
. tests/lib.sh

extract="python3 benches/glitch.py --vdd 3.3"
limits=signoff/zh33.limits.toml

# a wrdata file of benches/glitch.sp: the glitch from 2.0 to 2.1 ns up and 12.1 to 12.2 ns down, and the low
# glitch on the same edges the other way. Each c0y1 and plain output dips to its lowest Y over VPWR at 7 ns in
# a V from 2.1 to 12.1 ns, and each twin output rises from 0 V to its highest Y in the same way. On the trailing
# edge a plain output swings 0.12 V below ground and a twin output 0.12 V above it, as the gates do. A twin
# value below zero is held for the whole run instead.
waveform() {  # file c0y1_a c0y1_b plain_a plain_b c1y0_a c1y0_b [extra dip: output time_ns frac]
    python3 - "$@" <<'PY'
import sys
path, *fracs = sys.argv[1:8]
fracs = [float(frac) for frac in fracs]
extra = sys.argv[8:11]
names = ["v(glitch)", "v(c0y1_b_y)", "v(c0y1_a_y)", "v(plain_b_y)", "v(plain_a_y)",
         "v(glitch_low)", "v(c1y0_b_y)", "v(c1y0_a_y)"]
order = {"v(c0y1_b_y)": 1, "v(c0y1_a_y)": 0, "v(plain_b_y)": 3, "v(plain_a_y)": 2, "v(c1y0_b_y)": 5, "v(c1y0_a_y)": 4}

def glitch(t):
    if t <= 2.0: return 0.0
    if t <= 2.1: return 3.3 * (t - 2.0) / 0.1
    if t <= 12.1: return 3.3
    if t <= 12.2: return 3.3 * (12.2 - t) / 0.1
    return 0.0

def output(name, t):
    frac = fracs[order[name]]
    share = 1 - abs(t - 7.0) / 4.9 if 2.1 <= t <= 12.1 else 0.0
    if name.startswith("v(c1y0"):
        value = frac if frac < 0 else frac * share
        if frac >= 0 and 12.1 < t < 12.3:
            value = 0.12 / 3.3
    else:
        value = 1 + (frac - 1) * share
        if name.startswith("v(plain") and 12.1 < t < 12.3:
            value = -0.12 / 3.3
    if extra and name == extra[0] and abs(t - float(extra[1])) < 0.0051:
        value = float(extra[2])
    return 3.3 * value

def column(name, t):
    if name == "v(glitch)": return glitch(t)
    if name == "v(glitch_low)": return 3.3 - glitch(t)
    return output(name, t)

with open(path, "w") as stream:
    stream.write(" ".join(["time"] + names) + "\n")
    for k in range(1501):
        t = k * 0.01
        stream.write(" ".join(f"{x:.8e}" for x in [t * 1e-9] + [column(name, t) for name in names]) + "\n")
PY
}

# the c0y1 and plain outputs, the twin's at 0.02 on A and 0.01 on B
wave() {  # file c0y1_a c0y1_b plain_a plain_b [extra dip: output time_ns frac]
    file=$1 c0y1_a=$2 c0y1_b=$3 plain_a=$4 plain_b=$5
    shift 5
    waveform "$file" "$c0y1_a" "$c0y1_b" "$plain_a" "$plain_b" 0.02 0.01 "$@"
}

# the twin's outputs, the others held well inside their rows
twin_wave() {  # file c1y0_a c1y0_b [extra rise: output time_ns frac]
    file=$1 c1y0_a=$2 c1y0_b=$3
    shift 3
    waveform "$file" 0.97 0.97 0.02 0.04 "$c1y0_a" "$c1y0_b" "$@"
}

prints() {  # file line...
    file=$1
    shift
    out=$($extract "$file") || return 1
    for line in "$@"; do
        if ! printf '%s\n' "$out" | grep -qx -- "$line"; then
            printf 'no line "%s" in:\n%s\n' "$line" "$out"
            return 1
        fi
    done
}

# judged against the locked rows: no miss of this row, whatever the rows of cells not yet drawn say
inside() {  # row file
    out=$($extract --limits $limits "$2" 2>&1)
    printf '%s\n' "$out"
    printf '%s\n' "$out" | grep -q ' = ' || return 1
    ! printf '%s\n' "$out" | grep -q "outside the limits: $1:"
}

# the worse input of the reinforced gate; both inputs of the plain gate, each judged
wave "$scratch/a_worse.txt" 0.95 0.97 0.02 0.04
expect_pass "reinforced A dips lower than B" prints "$scratch/a_worse.txt" \
    "rnand2_c0y1_low_frac = 0.950000" "rnand2_c0y1_a_low_frac = 0.950000" "rnand2_c0y1_b_low_frac = 0.970000"
wave "$scratch/b_worse.txt" 0.97 0.95 0.04 0.02
expect_pass "reinforced B dips lower than A" prints "$scratch/b_worse.txt" \
    "rnand2_c0y1_low_frac = 0.950000" "rnand2_c0y1_a_low_frac = 0.970000" "rnand2_c0y1_b_low_frac = 0.950000"
expect_pass "plain gate: both inputs' figures printed, A lower" prints "$scratch/a_worse.txt" \
    "nand2_low_frac = 0.020000" "nand2_low_frac = 0.040000"
expect_pass "plain gate: both inputs' figures printed, B lower" prints "$scratch/b_worse.txt" \
    "nand2_low_frac = 0.040000" "nand2_low_frac = 0.020000"

# only from the leading edge to the trailing edge
expect_pass "the plain gate's swing below ground on the trailing edge is left out" \
    prints "$scratch/a_worse.txt" "nand2_a_low_frac = 0.020000"
wave "$scratch/dip_on_trailing_edge.txt" 0.95 0.97 0.02 0.04 "v(c0y1_a_y)" 12.15 0.5
expect_pass "a dip on the trailing edge is left out" prints "$scratch/dip_on_trailing_edge.txt" "rnand2_c0y1_low_frac = 0.950000"
wave "$scratch/dip_before_trailing_edge.txt" 0.95 0.97 0.02 0.04 "v(c0y1_a_y)" 12.08 0.5
expect_pass "a dip just before the trailing edge counts" prints "$scratch/dip_before_trailing_edge.txt" "rnand2_c0y1_low_frac = 0.500000"
wave "$scratch/dip_before_leading_edge.txt" 0.95 0.97 0.02 0.04 "v(c0y1_b_y)" 1.9 0.5
expect_pass "a dip before the leading edge is left out" prints "$scratch/dip_before_leading_edge.txt" "rnand2_c0y1_low_frac = 0.950000"

# the window's ends to within a sample: 2.001 ns on the leading edge and 12.101 ns on the trailing edge
wave "$scratch/dip_after_start.txt" 0.97 0.97 0.02 0.04 "v(c0y1_b_y)" 2.01 0.5
expect_pass "a dip at 2.01 ns, 9 ps inside the window, counts" prints "$scratch/dip_after_start.txt" "rnand2_c0y1_low_frac = 0.500000"
wave "$scratch/dip_before_start.txt" 0.97 0.97 0.02 0.04 "v(c0y1_b_y)" 1.99 0.5
expect_pass "a dip at 1.99 ns, back up 1 ps before the window, is left out" prints "$scratch/dip_before_start.txt" "rnand2_c0y1_low_frac = 0.970000"
wave "$scratch/dip_before_end.txt" 0.97 0.97 0.02 0.04 "v(c0y1_b_y)" 12.10 0.5
expect_pass "a dip at 12.10 ns, 1 ps before the window ends, counts" prints "$scratch/dip_before_end.txt" "rnand2_c0y1_low_frac = 0.500000"
wave "$scratch/dip_after_end.txt" 0.97 0.97 0.02 0.04 "v(c0y1_b_y)" 12.12 0.5
expect_pass "a dip at 12.12 ns, starting 9 ps after the window, is left out" prints "$scratch/dip_after_end.txt" "rnand2_c0y1_low_frac = 0.970000"

# uneven time steps, and a glitch input that moves on the samples either side of each crossing: the window runs
# from 1.01 to 10.01 ns, and B is lowest at its start and A at its end, each between two samples unlike the next
expect_pass "lowest points at the window's ends, interpolated between samples" prints tests/cases/glitch_between_samples.txt \
    "rnand2_c0y1_b_low_frac = 0.505000" "rnand2_c0y1_a_low_frac = 0.951000"

# samples exactly at 1 % and 99 % of VPWR on both edges of each glitch, so each window runs from the sample at
# 2 ns to the one at 10 ns: Y on those samples counts, and a Y further from its level a sample outside does not
expect_pass "samples exactly at the crossing levels" prints tests/cases/glitch_on_level.txt \
    "rnand2_c0y1_a_low_frac = 0.900000" "rnand2_c0y1_b_low_frac = 0.950000" \
    "rnand2_c1y0_a_high_frac = 0.100000" "rnand2_c1y0_b_high_frac = 0.050000"
# each glitch leaves its resting level by 1 % of VPWR at 0.02 ns, between the first two samples, where Y is
# interpolated on those two
expect_pass "crossings between the first two samples" prints tests/cases/glitch_first_interval.txt \
    "rnand2_c0y1_b_low_frac = 0.510000" "rnand2_c1y0_a_high_frac = 0.490000"

# just past and just inside each limit of the locked rows
wave "$scratch/hold_past.txt" 0.8995 0.97 0.02 0.04
expect_fail "reinforced gate held to 0.8995, just past 0.9" "rnand2_c0y1_hold: rnand2_c0y1_low_frac = 0.899500 is below its minimum of 0.9" \
    $extract --limits $limits "$scratch/hold_past.txt"
wave "$scratch/hold_inside.txt" 0.97 0.9005 0.02 0.04
expect_pass "reinforced gate held to 0.9005, just inside 0.9" inside rnand2_c0y1_hold "$scratch/hold_inside.txt"
wave "$scratch/upset_past.txt" 0.97 0.97 0.02 0.5005
expect_fail "plain gate down to 0.5005 on B, just past 0.5" "nand2_glitch_upsets: nand2_low_frac = 0.500500 is above its maximum of 0.5" \
    $extract --limits $limits "$scratch/upset_past.txt"
wave "$scratch/upset_past_a.txt" 0.97 0.97 0.5005 0.02
expect_fail "plain gate down to 0.5005 on A, just past 0.5" "nand2_glitch_upsets: nand2_low_frac = 0.500500 is above its maximum of 0.5" \
    $extract --limits $limits "$scratch/upset_past_a.txt"
wave "$scratch/upset_inside.txt" 0.97 0.97 0.4995 0.4995
expect_pass "plain gate down to 0.4995 on both, just inside 0.5" inside nand2_glitch_upsets "$scratch/upset_inside.txt"
wave "$scratch/below_past.txt" 0.97 0.97 -0.1005 0.02
expect_fail "plain gate at -0.1005 inside the glitch, just past -0.1" "nand2_low_frac = -0.100500 is below its minimum of -0.1" \
    $extract --limits $limits "$scratch/below_past.txt"
wave "$scratch/below_inside.txt" 0.97 0.97 -0.0995 0.02
expect_pass "plain gate at -0.0995, just inside -0.1" inside nand2_glitch_upsets "$scratch/below_inside.txt"

# the twin: the higher input, and only from the leading edge to the trailing edge
twin_wave "$scratch/twin_a_higher.txt" 0.05 0.03
expect_pass "twin: A rises higher than B" prints "$scratch/twin_a_higher.txt" \
    "rnand2_c1y0_high_frac = 0.050000" "rnand2_c1y0_a_high_frac = 0.050000" "rnand2_c1y0_b_high_frac = 0.030000"
twin_wave "$scratch/twin_b_higher.txt" 0.03 0.05
expect_pass "twin: B rises higher than A" prints "$scratch/twin_b_higher.txt" \
    "rnand2_c1y0_high_frac = 0.050000" "rnand2_c1y0_a_high_frac = 0.030000" "rnand2_c1y0_b_high_frac = 0.050000"
expect_pass "twin: the rise above ground on the trailing edge is left out" \
    prints "$scratch/a_worse.txt" "rnand2_c1y0_high_frac = 0.020000"
twin_wave "$scratch/twin_rise_on_trailing_edge.txt" 0.05 0.03 "v(c1y0_b_y)" 12.15 0.5
expect_pass "twin: a rise on the trailing edge is left out" prints "$scratch/twin_rise_on_trailing_edge.txt" "rnand2_c1y0_high_frac = 0.050000"
twin_wave "$scratch/twin_rise_before_trailing_edge.txt" 0.05 0.03 "v(c1y0_b_y)" 12.08 0.5
expect_pass "twin: a rise just before the trailing edge counts" prints "$scratch/twin_rise_before_trailing_edge.txt" "rnand2_c1y0_high_frac = 0.500000"
twin_wave "$scratch/twin_rise_before_leading_edge.txt" 0.05 0.03 "v(c1y0_a_y)" 1.9 0.5
expect_pass "twin: a rise before the leading edge is left out" prints "$scratch/twin_rise_before_leading_edge.txt" "rnand2_c1y0_high_frac = 0.050000"
twin_wave "$scratch/twin_rise_on_leading_edge.txt" 0.05 0.03 "v(c1y0_a_y)" 2.05 0.5
expect_pass "twin: a rise on the leading edge counts" prints "$scratch/twin_rise_on_leading_edge.txt" "rnand2_c1y0_high_frac = 0.500000"

# the twin just past and just inside both limits of its row
twin_wave "$scratch/twin_past.txt" 0.1005 0.03
expect_fail "twin held to 0.1005 on A, just past 0.1" "rnand2_c1y0_hold: rnand2_c1y0_high_frac = 0.100500 is above its maximum of 0.1" \
    $extract --limits $limits "$scratch/twin_past.txt"
twin_wave "$scratch/twin_past_b.txt" 0.03 0.1005
expect_fail "twin held to 0.1005 on B, just past 0.1" "rnand2_c1y0_hold: rnand2_c1y0_high_frac = 0.100500 is above its maximum of 0.1" \
    $extract --limits $limits "$scratch/twin_past_b.txt"
twin_wave "$scratch/twin_inside.txt" 0.0995 0.0995
expect_pass "twin held to 0.0995 on both, just inside 0.1" inside rnand2_c1y0_hold "$scratch/twin_inside.txt"
twin_wave "$scratch/twin_below_past.txt" -0.1005 -0.1005
expect_fail "twin at -0.1005 through the glitch, just past -0.1" "rnand2_c1y0_hold: rnand2_c1y0_high_frac = -0.100500 is below its minimum of -0.1" \
    $extract --limits $limits "$scratch/twin_below_past.txt"
twin_wave "$scratch/twin_below_inside.txt" -0.0995 -0.0995
expect_pass "twin at -0.0995 through the glitch, just inside -0.1" inside rnand2_c1y0_hold "$scratch/twin_below_inside.txt"

# broken waveforms
wave "$scratch/good.txt" 0.97 0.97 0.02 0.04
sed '7s/^\([^ ]*\) [^ ]*/\1 3.3O000000e+00/' "$scratch/good.txt" > "$scratch/garbled.txt"
sed '9s/ [^ ]*$//' "$scratch/good.txt" > "$scratch/short_row.txt"
sed '1s/v(plain_a_y)/v(plain_c_y)/' "$scratch/good.txt" > "$scratch/no_vector.txt"
sed 1d "$scratch/good.txt" > "$scratch/no_header.txt"
awk 'NR > 1 { $2 = "0.00000000e+00" } 1' "$scratch/good.txt" > "$scratch/no_glitch.txt"
awk 'NR > 1 && $1 + 0 > 13.0e-9 && $1 + 0 < 14.0e-9 { $2 = "3.30000000e+00" } 1' "$scratch/good.txt" > "$scratch/two_glitches.txt"
awk 'NR > 1 && $1 + 0 > 12.0e-9 { $2 = "3.30000000e+00" } 1' "$scratch/good.txt" > "$scratch/never_falls.txt"
awk 'NR > 1 && $1 + 0 < 2.0e-9 { $2 = "3.30000000e+00" } 1' "$scratch/good.txt" > "$scratch/starts_high.txt"
awk 'NR == 600 { held = $0 } NR == 601 { print; print held; next } NR != 600' "$scratch/good.txt" > "$scratch/time_back.txt"
: > "$scratch/empty.txt"

expect_fail "missing waveform" "none.txt cannot be read" no_figure $extract "$scratch/none.txt"
expect_fail "empty waveform" "empty.txt is empty" no_figure $extract "$scratch/empty.txt"
expect_fail "garbled number" "garbled.txt:7: garbled number '3.3O000000e+00'" no_figure $extract "$scratch/garbled.txt"
expect_fail "row with a value missing" "short_row.txt:9: 8 values where the header names 9 vectors" no_figure $extract "$scratch/short_row.txt"
expect_fail "output vector missing" "has no vector v(plain_a_y)" no_figure $extract "$scratch/no_vector.txt"
expect_fail "no header line" "no header of vector names" no_figure $extract "$scratch/no_header.txt"
expect_fail "input never rises" "crosses 0.033 V 0 times" no_figure $extract "$scratch/no_glitch.txt"
expect_fail "two glitches" "crosses 0.033 V 4 times" no_figure $extract "$scratch/two_glitches.txt"
expect_fail "glitch that never falls" "crosses 0.033 V 1 times" no_figure $extract "$scratch/never_falls.txt"
expect_fail "input high from the start" "starts at 3.3 V, not at 0 V" no_figure $extract "$scratch/starts_high.txt"
expect_fail "time scale turning back" "not a rising time scale" no_figure $extract "$scratch/time_back.txt"

# broken waveforms of the twin and its low glitch
sed '1s/v(c1y0_a_y)/v(c1y0_c_y)/' "$scratch/good.txt" > "$scratch/twin_no_vector.txt"
sed '1s/v(glitch_low)/v(glitch_c)/' "$scratch/good.txt" > "$scratch/twin_no_glitch_vector.txt"
awk 'NR == 700 { $9 = "2.0e-0l" } 1' "$scratch/good.txt" > "$scratch/twin_garbled.txt"
awk 'NR > 1 && $1 + 0 > 12.0e-9 { $7 = "0.00000000e+00" } 1' "$scratch/good.txt" > "$scratch/twin_never_returns.txt"
awk 'NR > 1 { $7 = "3.30000000e+00" } 1' "$scratch/good.txt" > "$scratch/twin_no_glitch.txt"
awk 'NR > 1 && $1 + 0 > 13.0e-9 && $1 + 0 < 14.0e-9 { $7 = "0.00000000e+00" } 1' "$scratch/good.txt" > "$scratch/twin_two_glitches.txt"
awk 'NR > 1 && $1 + 0 < 2.0e-9 { $7 = "0.00000000e+00" } 1' "$scratch/good.txt" > "$scratch/twin_starts_low.txt"

expect_fail "twin output vector missing" "has no vector v(c1y0_a_y)" no_figure $extract "$scratch/twin_no_vector.txt"
expect_fail "low glitch vector missing" "has no vector v(glitch_low)" no_figure $extract "$scratch/twin_no_glitch_vector.txt"
expect_fail "garbled number in a twin output" "twin_garbled.txt:700: garbled number '2.0e-0l'" no_figure $extract "$scratch/twin_garbled.txt"
expect_fail "low glitch that never returns" "v(glitch_low) crosses 0.033 V 1 times" no_figure $extract "$scratch/twin_never_returns.txt"
expect_fail "low glitch input never falls" "v(glitch_low) crosses 0.033 V 0 times" no_figure $extract "$scratch/twin_no_glitch.txt"
expect_fail "two low glitches" "v(glitch_low) crosses 0.033 V 4 times" no_figure $extract "$scratch/twin_two_glitches.txt"
expect_fail "low glitch input low from the start" "v(glitch_low) starts at 0 V, not at VPWR" no_figure $extract "$scratch/twin_starts_low.txt"

# the hold study's log: six figures a width for each cell, and every one read
hold="python3 benches/glitch_hold.py --corners tt_025C_3v30 --work $scratch/hold"
{
    echo "ngspice session"
    for width in 10n 100n 1u; do
        for pin in a b; do
            echo "hold: tt_025C_3v30 ${pin}_${width}_low = 3.25"
            echo "hold: tt_025C_3v30 ${pin}_${width}_end = 3.3"
        done
    done
    for width in 10n 100n 1u; do
        for pin in a b; do
            echo "hold: tt_025C_3v30 c1y0_${pin}_${width}_high = 0.066"
            echo "hold: tt_025C_3v30 c1y0_${pin}_${width}_end = -0.132"
        done
    done
} > "$scratch/hold.log"
sed 's/^hold: tt_025C_3v30 b_1u_end = 3.3$/hold: tt_025C_3v30 b_1u_end = 2.97/' "$scratch/hold.log" > "$scratch/hold_b_lower.log"
sed 's/^hold: tt_025C_3v30 a_1u_end = 3.3$/hold: tt_025C_3v30 a_1u_end = 2.97/' "$scratch/hold.log" > "$scratch/hold_a_lower.log"
grep -v ' a_100n_end ' "$scratch/hold.log" > "$scratch/hold_missing.log"
sed 's/a_10n_low = 3.25/a_10n_low = 3.2S/' "$scratch/hold.log" > "$scratch/hold_garbled.log"
sed 's/a_10n_low = 3.25/a_10n_low = 3.25 V/' "$scratch/hold.log" > "$scratch/hold_unit.log"
{ cat "$scratch/hold.log"; echo "hold: tt_025C_3v30 a_10n_low = 3.2"; } > "$scratch/hold_twice.log"

table_row() {  # log glitch lowest|highest end [cell]
    $hold --log "$1" > /dev/null || return 1
    awk -v glitch="$2" -v lowest="$3" -v end="$4" -v cell="${5:-zh33_rnand2_c0y1_1}" '
        /^\.\. list-table::/ { table = index($0, " " cell " ") > 0; next }
        !table { next }
        /^   \* - / { row = 1; cells[row] = $NF; next }
        /^     - / { cells[++row] = $NF; if (row == 4 && cells[2] == glitch "s" && cells[3] == lowest && cells[4] == end) found = 1 }
        END { exit !found }' "$scratch/hold/table.rst" || { cat "$scratch/hold/table.rst"; return 1; }
}
expect_pass "hold table gives the lower end figure, B lower" table_row "$scratch/hold_b_lower.log" 1u 0.985 0.900
expect_pass "hold table gives the lower end figure, A lower" table_row "$scratch/hold_a_lower.log" 1u 0.985 0.900
expect_fail "hold log with a figure missing" "no a_100n_end at tt_025C_3v30" no_figure $hold --log "$scratch/hold_missing.log"

# the twin's hold at its worse input, the higher Y
sed 's/^hold: tt_025C_3v30 c1y0_b_1u_end = -0.132$/hold: tt_025C_3v30 c1y0_b_1u_end = 0.33/' "$scratch/hold.log" > "$scratch/twin_hold_b_higher.log"
sed 's/^hold: tt_025C_3v30 c1y0_a_1u_end = -0.132$/hold: tt_025C_3v30 c1y0_a_1u_end = 0.33/' "$scratch/hold.log" > "$scratch/twin_hold_a_higher.log"
sed 's/^hold: tt_025C_3v30 c1y0_a_100n_high = 0.066$/hold: tt_025C_3v30 c1y0_a_100n_high = 0.165/' "$scratch/hold.log" > "$scratch/twin_hold_high.log"
grep -v 'c1y0_b_100n_high' "$scratch/hold.log" > "$scratch/twin_hold_missing.log"
sed 's/c1y0_b_10n_end = -0.132/c1y0_b_10n_end = -O.132/' "$scratch/hold.log" > "$scratch/twin_hold_garbled.log"
expect_pass "twin hold table gives the higher end figure, B higher" table_row "$scratch/twin_hold_b_higher.log" 1u 0.020 0.100 zh33_rnand2_c1y0_1
expect_pass "twin hold table gives the higher end figure, A higher" table_row "$scratch/twin_hold_a_higher.log" 1u 0.020 0.100 zh33_rnand2_c1y0_1
expect_pass "twin hold table gives the higher of the highest figures" table_row "$scratch/twin_hold_high.log" 100n 0.050 -0.040 zh33_rnand2_c1y0_1
expect_fail "hold log with a twin figure missing" "no c1y0_b_100n_high at tt_025C_3v30" no_figure $hold --log "$scratch/twin_hold_missing.log"
expect_fail "hold log with a garbled twin number" "cannot read 'hold: tt_025C_3v30 c1y0_b_10n_end = -O.132'" no_figure $hold --log "$scratch/twin_hold_garbled.log"
expect_fail "hold log with a garbled number" "cannot read 'hold: tt_025C_3v30 a_10n_low = 3.2S'" no_figure $hold --log "$scratch/hold_garbled.log"
expect_fail "hold log with a word after the number" "cannot read" no_figure $hold --log "$scratch/hold_unit.log"
expect_fail "hold log with a figure given twice" "a_10n_low is given twice" no_figure $hold --log "$scratch/hold_twice.log"
expect_fail "missing hold log" "cannot be read" no_figure $hold --log "$scratch/none.log"
expect_fail "hold study at a corner the limits file lacks" "has no corner nokit_025C" no_figure $hold --corners nokit_025C --log "$scratch/hold.log"

# the hold study's decks
expect_pass "hold decks: a source for each glitch read, the low glitch only for a high hold" python3 tests/benches/decks.py hold_sources
expect_pass "hold decks: the longest glitch sets the run's length, the widths in either order" python3 tests/benches/decks.py hold_run_length
expect_pass "hold decks: each window from the leading edge to the start of the trailing edge" python3 tests/benches/decks.py hold_windows

# the sizing study's table, at the worse input each way round
sizing="python3 benches/glitch_hold.py --corners tt_025C_3v30 --sizes 1,2 --work $scratch/sizing"
{
    for size in 1 2; do
        for pin in a b; do
            echo "hold: tt_025C_3v30 pass_${size}_${pin}_10n_low = 3.3"
            echo "hold: tt_025C_3v30 pass_${size}_${pin}_10n_end = 3.3"
        done
    done
} > "$scratch/sizing.log"
sed 's/pass_1_a_10n_low = 3.3$/pass_1_a_10n_low = 1.65/; s/pass_2_b_10n_low = 3.3$/pass_2_b_10n_low = 2.97/' "$scratch/sizing.log" > "$scratch/sizing_ab.log"
sed 's/pass_1_b_10n_low = 3.3$/pass_1_b_10n_low = 1.65/; s/pass_2_a_10n_low = 3.3$/pass_2_a_10n_low = 2.97/' "$scratch/sizing.log" > "$scratch/sizing_ba.log"
sizing_rows() {  # log
    $sizing --log "$1" > /dev/null || return 1
    awk '/^   \* - [0-9]/ { size = $NF; getline; rows = rows size ":" $NF " " } END { print rows }' "$scratch/sizing/table.rst" |
        grep -qx '1:0.500 2:0.900 ' || { cat "$scratch/sizing/table.rst"; return 1; }
}
expect_pass "sizing table at the worse input, A lower at 1 um, B at 2 um" sizing_rows "$scratch/sizing_ab.log"
expect_pass "sizing table at the worse input, B lower at 1 um, A at 2 um" sizing_rows "$scratch/sizing_ba.log"
grep -v '^hold: tt_025C_3v30 pass_2_' "$scratch/sizing.log" > "$scratch/sizing_short.log"
expect_fail "sizing log without one width's figures" "no pass_2_a_10n_low, pass_2_a_10n_end, pass_2_b_10n_low, pass_2_b_10n_end at" \
    no_figure $sizing --log "$scratch/sizing_short.log"
expect_fail "a width that is no number" "--sizes '1,x' is not a list of widths above 0" \
    no_figure python3 benches/glitch_hold.py --sizes 1,x --log "$scratch/sizing.log"
mkdir -p "$scratch/one_finger/zh33_rnand2_c0y1_1"
grep -v '^XPP2' cells/zh33_rnand2_c0y1_1/zh33_rnand2_c0y1_1.spice > "$scratch/one_finger/zh33_rnand2_c0y1_1/zh33_rnand2_c0y1_1.spice"
expect_fail "sizing a schematic with one pass-device finger" "needs two pass-device fingers" \
    no_figure python3 benches/glitch_hold.py --sizes 1 --schematics "$scratch/one_finger" --work "$scratch/one_finger_work"

# the twin's sizing study, judged by the higher Y each way round
twin_sizing="python3 benches/glitch_hold.py --twin --corners tt_025C_3v30 --sizes 1,2 --work $scratch/twin_sizing"
{
    for size in 1 2; do
        for pin in a b; do
            echo "hold: tt_025C_3v30 pass_${size}_${pin}_10n_high = 0"
            echo "hold: tt_025C_3v30 pass_${size}_${pin}_10n_end = 0"
        done
    done
} > "$scratch/twin_sizing.log"
sed 's/pass_1_a_10n_high = 0$/pass_1_a_10n_high = 1.65/; s/pass_2_b_10n_high = 0$/pass_2_b_10n_high = 0.33/' "$scratch/twin_sizing.log" > "$scratch/twin_sizing_ab.log"
sed 's/pass_1_b_10n_high = 0$/pass_1_b_10n_high = 1.65/; s/pass_2_a_10n_high = 0$/pass_2_a_10n_high = 0.33/' "$scratch/twin_sizing.log" > "$scratch/twin_sizing_ba.log"
twin_sizing_rows() {  # log
    $twin_sizing --log "$1" > /dev/null || return 1
    grep -q 'Highest Y over VPWR of the zh33_rnand2_c1y0_1 schematic .* for each width of NP$' "$scratch/twin_sizing/table.rst" &&
    awk '/^   \* - [0-9]/ { size = $NF; getline; rows = rows size ":" $NF " " } END { print rows }' "$scratch/twin_sizing/table.rst" |
        grep -qx '1:0.500 2:0.100 ' || { cat "$scratch/twin_sizing/table.rst"; return 1; }
}
expect_pass "twin sizing table at the worse input, A higher at 1 um, B at 2 um" twin_sizing_rows "$scratch/twin_sizing_ab.log"
expect_pass "twin sizing table at the worse input, B higher at 1 um, A at 2 um" twin_sizing_rows "$scratch/twin_sizing_ba.log"
expect_fail "twin sizing log with the c0y1 cell's figures" "no pass_1_a_10n_high" \
    no_figure $twin_sizing --log "$scratch/sizing.log"
expect_fail "--twin without --sizes" "--twin needs --sizes" no_figure python3 benches/glitch_hold.py --twin --log "$scratch/twin_sizing.log"
expect_fail "--twin into the datasheet" "has no place in the datasheet" \
    no_figure python3 benches/glitch_hold.py --twin --sizes 1,2 --log "$scratch/twin_sizing.log" --datasheet doc/datasheet.rst
mkdir -p "$scratch/one_finger/zh33_rnand2_c1y0_1"
grep -v '^XNP2' cells/zh33_rnand2_c1y0_1/zh33_rnand2_c1y0_1.spice > "$scratch/one_finger/zh33_rnand2_c1y0_1/zh33_rnand2_c1y0_1.spice"
expect_fail "sizing the twin's schematic with one pass-device finger" "needs two pass-device fingers XNP1 and XNP2" \
    no_figure python3 benches/glitch_hold.py --twin --sizes 1 --schematics "$scratch/one_finger" --work "$scratch/one_finger_work"

# --corners and --against: the committed table's rows and columns of the corners and widths run, the others
# named and left alone. Each corner has figures of its own, so a row or column of another corner cannot pass
level() {  # corner
    case $1 in
        tt_025C_3v30) echo 1 ;; tt_n40C_3v30) echo 2 ;; tt_125C_3v30) echo 3 ;; ss_n40C_3v30) echo 4 ;; ss_125C_3v30) echo 5 ;;
    esac
}
hold_log() {  # file corner...
    file=$1
    shift
    for corner in "$@"; do
        for width in 10n 100n 1u; do
            for pin in a b; do
                echo "hold: $corner ${pin}_${width}_low = 3.2$(level "$corner")"
                echo "hold: $corner ${pin}_${width}_end = 3.3"
                echo "hold: $corner c1y0_${pin}_${width}_high = 0.0$(level "$corner")"
                echo "hold: $corner c1y0_${pin}_${width}_end = -0.132"
            done
        done
    done > "$file"
}
printf '%s\n' "Glitch hold" "" \
    ".. generated by benches/glitch_hold.py, do not edit by hand: make datasheet writes it again" \
    ".. end of the generated glitch hold table" "" \
    ".. generated by benches/glitch_hold.py --sizes, do not edit by hand: make datasheet writes it again" \
    ".. end of the generated pass device sizing table" > "$scratch/hold_datasheet.rst"
hold_log "$scratch/hold_all.log" tt_025C_3v30 tt_125C_3v30 ss_125C_3v30
hold_log "$scratch/hold_two.log" tt_025C_3v30 ss_125C_3v30
expect_pass "hold table of three corners into the datasheet" \
    python3 benches/glitch_hold.py --log "$scratch/hold_all.log" --work "$scratch/hold_all" --datasheet "$scratch/hold_datasheet.rst"
cp "$scratch/hold_datasheet.rst" "$scratch/hold_datasheet_before.rst"
expect_fail "hold table of two corners into the datasheet" "writes the whole table, which needs the corners" \
    no_figure python3 benches/glitch_hold.py --corners tt_025C_3v30,ss_125C_3v30 --log "$scratch/hold_two.log" \
        --work "$scratch/hold_two" --datasheet "$scratch/hold_datasheet.rst"
expect_pass "datasheet untouched by a hold table of two corners" cmp "$scratch/hold_datasheet_before.rst" "$scratch/hold_datasheet.rst"

hold_two="python3 benches/glitch_hold.py --corners tt_025C_3v30,ss_125C_3v30 --log $scratch/hold_two.log --work $scratch/hold_two"
held_hold() {  # datasheet
    out=$($hold_two --against "$1") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -qx "glitch_hold: the table in $1 equals this run at tt_025C_3v30, ss_125C_3v30" &&
    printf '%s\n' "$out" | grep -qx "glitch_hold: not run here, so not compared: corners tt_125C_3v30" &&
    test "$(grep -c '^   \* - [a-z]' "$scratch/hold_two/table.rst")" -eq 12 || { echo "$out"; return 1; }
}
expect_pass "hold tables of two corners against the committed ones of three" held_hold "$scratch/hold_datasheet.rst"
expect_fail "hold study against the datasheet at a corner the limits file lacks" "has no corner nokit_025C" \
    no_figure python3 benches/glitch_hold.py --corners tt_025C_3v30,nokit_025C --log "$scratch/hold_two.log" \
        --work "$scratch/hold_two" --against "$scratch/hold_datasheet.rst"
expect_fail "--datasheet with --against" "do not go together" \
    no_figure $hold_two --against "$scratch/hold_datasheet.rst" --datasheet "$scratch/hold_datasheet.rst"

# the twin's 1 us figure at a corner set to 0.999, the study held to it; a table left as it was passes
twin_changed() {  # corner
    awk -v corner="$1" '/zh33_rnand2_c1y0_1/ { twin = 1 } twin && $0 == "   * - " corner { row = 1 }
        row && $0 == "     - 1us" { mark = 1; print; next } mark { $0 = "     - 0.999"; mark = 0; row = 0 } 1' \
        "$scratch/hold_datasheet.rst" > "$scratch/hold_changed.rst"
    cmp -s "$scratch/hold_datasheet.rst" "$scratch/hold_changed.rst" && { echo "no row of $1 to change"; return 0; }
    $hold_two --against "$scratch/hold_changed.rst"
}
expect_pass "committed hold row of a corner not run, changed, is left alone" twin_changed tt_125C_3v30
expect_fail "committed hold row of a corner run, changed" "differs from this run at tt_025C_3v30, ss_125C_3v30" \
    twin_changed ss_125C_3v30

# the first table's 100 ns row at ss_125C_3v30 taken out
row_missing() {
    awk '!done && $0 == "   * - ss_125C_3v30" { row = $0; next }
        row != "" && $0 == "     - 100ns" { skip = 2; row = ""; done = 1; next }
        row != "" { print row; row = "" } skip { skip--; next } 1' "$scratch/hold_datasheet.rst" > "$scratch/hold_row_missing.rst"
    test "$(grep -c '^   \* - ' "$scratch/hold_row_missing.rst")" -eq $(($(grep -c '^   \* - ' "$scratch/hold_datasheet.rst") - 1)) ||
        { echo "not one row taken out"; return 0; }
    $hold_two --against "$scratch/hold_row_missing.rst"
}
expect_fail "committed hold table without a row of a corner run" "table 1 has 5 rows of these corners in .*, 6 in this run" row_missing

# the sizing table, whose columns are the corners and whose rows are the widths
sizing_log() {  # file corners size...
    file=$1 corners=$2
    shift 2
    for corner in $(echo "$corners" | tr , ' '); do
        for size in "$@"; do
            for pin in a b; do
                echo "hold: $corner pass_$(echo "$size" | tr . p)_${pin}_10n_low = 1.$(level "$corner")$(echo "$size" | tr -d .)"
                echo "hold: $corner pass_$(echo "$size" | tr . p)_${pin}_10n_end = 3.3"
            done
        done
    done > "$file"
}
sizing_log "$scratch/sizing_all.log" tt_025C_3v30,tt_n40C_3v30,tt_125C_3v30,ss_n40C_3v30,ss_125C_3v30 1 1.3 1.4 2
expect_pass "sizing table of four widths at five corners into the datasheet" \
    python3 benches/glitch_hold.py --sizes 1,1.3,1.4,2 --log "$scratch/sizing_all.log" --work "$scratch/sizing_all" \
        --datasheet "$scratch/hold_datasheet.rst"
sizing_two() {  # sizes datasheet
    sizing_log "$scratch/sizing_two.log" tt_025C_3v30,ss_125C_3v30 $(echo "$1" | tr , ' ')
    python3 benches/glitch_hold.py --sizes "$1" --corners tt_025C_3v30,ss_125C_3v30 --log "$scratch/sizing_two.log" \
        --work "$scratch/sizing_two" --against "$2"
}
held_sizing() {
    out=$(sizing_two 1.3,1.4 "$scratch/hold_datasheet.rst") || { echo "$out"; return 1; }
    printf '%s\n' "$out" | grep -qx "glitch_hold: the table in $scratch/hold_datasheet.rst equals this run at tt_025C_3v30, ss_125C_3v30" &&
    printf '%s\n' "$out" | grep -qx "glitch_hold: not run here, so not compared: corners tt_n40C_3v30, tt_125C_3v30, ss_n40C_3v30 and PP widths (um) 1, 2" &&
    test "$(grep -c '^     - 0\.' "$scratch/sizing_two/table.rst")" -eq 4 || { echo "$out"; return 1; }
}
expect_pass "sizing table of two widths at two corners against the committed one of four at five" held_sizing
expect_fail "sizing table at a width the committed one lacks" "table 1 has 1 rows of these corners in .*, 2 in this run" \
    sizing_two 1.3,1.5 "$scratch/hold_datasheet.rst"

# the figure at 1.3 um in a column, set to 0.999
sizing_changed() {  # column
    awk -v column="$1" '$0 == "   * - 1.3" { count = column } count { count--; if (!count) $0 = "     - 0.999" } 1' \
        "$scratch/hold_datasheet.rst" > "$scratch/sizing_changed.rst"
    cmp -s "$scratch/hold_datasheet.rst" "$scratch/sizing_changed.rst" && { echo "no figure in column $1 to change"; return 0; }
    sizing_two 1.3,1.4 "$scratch/sizing_changed.rst"
}
expect_pass "committed sizing figure of a corner not run, changed, is left alone" sizing_changed 3
expect_fail "committed sizing figure of a corner run, changed" "differs from this run" sizing_changed 6
expect_fail "--twin with --against" "has no place in the datasheet" \
    no_figure python3 benches/glitch_hold.py --twin --sizes 1,2 --log "$scratch/twin_sizing.log" --against "$scratch/hold_datasheet.rst"
summary
