#!/bin/sh
# glitch bench against the hold study's own measure lines, and the datasheet's hold and sizing tables at two corners
. tests/lib.sh

run=build/tests/glitch
rm -rf "$run"
mkdir -p "$run"

# the bench at tt_025C_3v30, its figures taken by benches/glitch.py from the waveform
start=$(date +%s)
signoff sim signoff/zh33.toml glitch -j 1 --corner tt_025C_3v30 --samples 0 --out "$run/bench" > "$run/bench.txt" 2>&1
echo "     bench: $(($(date +%s) - start)) s"

# every row of the bench met on the extracted netlists
rows_met() {
    for row in rnand2_c0y1_hold rnand2_c1y0_hold nand2_glitch_upsets; do
        grep -q "^row $row, met: " "$run/bench.txt" || { echo "row $row is not met"; cat "$run/bench.txt"; return 1; }
    done
    if grep '^row ' "$run/bench.txt" | grep -v -e '^row rnand2_c0y1_hold, met: ' -e '^row rnand2_c1y0_hold, met: ' \
            -e '^row nand2_glitch_upsets, met: '; then
        echo "a row above is not met"
        return 1
    fi
}
expect_pass "bench meets its rows" rows_met
grep "^glitch tt_025C_3v30: " "$run/bench.txt" | sed 's/^[^:]*: //' | tr ',' '\n' | sed 's/^ *//; s/=/ /' > "$run/bench_all.txt"
grep -E '^rnand2_c0y1_(a|b)?_?low_frac ' "$run/bench_all.txt" > "$run/bench_figures.txt"
grep -E '^rnand2_c1y0_(a|b)?_?high_frac ' "$run/bench_all.txt" > "$run/twin_bench_figures.txt"

# the study at tt_025C_3v30 and at ss_125C_3v30, the hold table's slow corner, its figures from ngspice's meas
# over the same window; make datasheet runs every corner of the table
corners=tt_025C_3v30,ss_125C_3v30
start=$(date +%s)
python3 benches/glitch_hold.py --corners "$corners" --work "$run/study" > "$run/study.txt" 2>&1
study_rc=$?
echo "     hold study at $corners: $(($(date +%s) - start)) s"
expect_pass "hold study runs" sh -c "test $study_rc -eq 0 || { cat $run/study.txt; exit 1; }"
awk '$1 == "tt_025C_3v30" && $2 ~ /^[ab]_10n_low$/ {
        pin = substr($2, 1, 1); value[pin] = $4; print "rnand2_c0y1_" pin "_low_frac", $4
     }
     END { if ("a" in value && "b" in value) print "rnand2_c0y1_low_frac", (value["a"] < value["b"] ? value["a"] : value["b"]) }' \
    "$run/study.txt" > "$run/study_figures.txt"
awk '$1 == "tt_025C_3v30" && $2 ~ /^c1y0_[ab]_10n_high$/ {
        pin = substr($2, 6, 1); value[pin] = $4; print "rnand2_c1y0_" pin "_high_frac", $4
     }
     END { if ("a" in value && "b" in value) print "rnand2_c1y0_high_frac", (value["a"] > value["b"] ? value["a"] : value["b"]) }' \
    "$run/study.txt" > "$run/twin_study_figures.txt"

# each of the three figures within 0.002 of VPWR
agree() {  # bench_figures study_figures
    awk '
        $2 !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ { print FILENAME ": no number in: " $0; bad = 1; next }
        FILENAME == ARGV[1] { bench[$1] = $2; count++; next }
        { study[$1] = $2 }
        END {
            if (count != 3) { print "the bench gave " (count + 0) " figures, not 3"; bad = 1 }
            for (name in bench) {
                if (!(name in study)) { print "no " name " from the study"; bad = 1; continue }
                d = bench[name] - study[name]
                if (d < 0) d = -d
                printf "%-24s bench %.6f study %.6f%s\n", name, bench[name], study[name], (d > 0.002 ? ", too far" : "")
                if (d > 0.002) bad = 1
            }
            exit bad
        }' "$1" "$2"
}
expect_pass "bench and study agree on the 10 ns glitch within 0.002 of VPWR" agree "$run/bench_figures.txt" "$run/study_figures.txt"
agree "$run/bench_figures.txt" "$run/study_figures.txt" | sed 's/^/     /'

# the twin's figures sit near 0, where a scale error does not show, but a minimum taken for the maximum
# (about -0.07) or a window that runs over the trailing edge (about 0.02) is far outside 0.002
expect_pass "bench and study agree on the twin's 10 ns low glitch within 0.002 of VPWR" \
    agree "$run/twin_bench_figures.txt" "$run/twin_study_figures.txt"
agree "$run/twin_bench_figures.txt" "$run/twin_study_figures.txt" | sed 's/^/     /'

# the committed tables' rows of these corners against the log just written, the line that names the run left out
expect_pass_shown "doc/datasheet.rst holds the hold table that the study writes now at $corners" \
    python3 benches/glitch_hold.py --corners "$corners" --log "$run/study/ngspice.log" --work "$run/held" --against doc/datasheet.rst

# the sizing table at the same corners and at the two widths either side of the edge, 1.3 um, the widest
# that lets Y fall at every corner, and 1.4 um, the narrowest that holds it at 1.000. The drawn 2 um is held at
# these corners by the hold table above, on the extracted netlist. make datasheet runs every width and corner
sizes=1.3,1.4
start=$(date +%s)
python3 benches/glitch_hold.py --sizes "$sizes" --corners "$corners" --work "$run/sizing" > "$run/sizing.txt" 2>&1
sizing_rc=$?
echo "     sizing study of widths $sizes at $corners: $(($(date +%s) - start)) s"
expect_pass "sizing study runs" sh -c "test $sizing_rc -eq 0 || { cat $run/sizing.txt; exit 1; }"
expect_pass_shown "doc/datasheet.rst holds the sizing table that the study writes now at $corners and widths $sizes" \
    python3 benches/glitch_hold.py --sizes "$sizes" --corners "$corners" --log "$run/sizing/ngspice.log" --work "$run/sizing_held" \
        --against doc/datasheet.rst

summary
