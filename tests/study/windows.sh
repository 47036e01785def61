#!/bin/sh
# noiseless loops of the vector list at the study's windows: no upset in any version at each run's window, and
# the first ss_125C_3v30 run's 75 ns window too short for all-Schmitt
. tests/lib.sh

run=build/tests/study_windows
rm -rf "$run"
mkdir -p "$run"
grid=$(setting STUDY_GRID)
noiseless() {  # name corner window [more arguments]
    name=$1 corner=$2 window=$3
    shift 3
    python3 study/run.py settle --corner "$corner" --window "$window" --grid "$grid" --jobs 2 --work "$run/$name" "$@" \
        > "$run/$name.txt" 2>&1
}
upsets() {  # name corner prefixes expected
    for prefix in $3; do
        got=$(sed -n "s/^$2_${prefix}_noiseless_upsets = //p" "$run/$1.txt")
        [ "$got" = "$4" ] || { echo "$prefix: '$got' noiseless upsets, expected $4"; cat "$run/$1.txt"; return 1; }
    done
}

start=$(date +%s)
noiseless tt tt_025C_3v30 "$(setting STUDY_TT_WINDOW)"
tt_rc=$?
noiseless ss ss_125C_3v30 "$(setting STUDY_SS_WINDOW)"
ss_rc=$?
noiseless short ss_125C_3v30 75 --versions f
short_rc=$?
echo "     three noiseless loops: $(($(date +%s) - start)) s"
grep -h '^study: ' "$run/tt.txt" "$run/ss.txt" "$run/short.txt" | sed 's/^/     /'

expect_pass "the noiseless loops run" sh -c "test $tt_rc -eq 0 && test $ss_rc -eq 0 && test $short_rc -eq 0"
expect_pass "no version upsets without noise at the tt_025C_3v30 window" upsets tt tt_025C_3v30 "p s g r f" 0
expect_pass "no version upsets without noise at the ss_125C_3v30 window" upsets ss ss_125C_3v30 "p s g r f" 0
expect_pass "the ss_125C_3v30 run's window holds every version within its margin" sh -c \
    "grep -q '^study: the shortest window that holds every version within 80% of the allowance is [0-9.]* ns\$' $run/ss.txt &&
     awk '/shortest window/ { exit !(\$(NF - 1) <= $(setting STUDY_SS_WINDOW)) }' $run/ss.txt"
expect_pass "75 ns at ss_125C_3v30 makes upsets of all-Schmitt without noise" sh -c \
    "! grep -q '^ss_125C_3v30_f_noiseless_upsets = 0\$' $run/short.txt &&
     grep -q '^ss_125C_3v30_f_noiseless_upsets = [1-9]' $run/short.txt || cat $run/short.txt"
expect_pass "75 ns at ss_125C_3v30 is shorter than all-Schmitt needs" sh -c \
    "awk '/shortest window/ { exit !(\$(NF - 1) > 75) }' $run/short.txt"

summary
