#!/bin/sh
# the test command: unit tests, then every view rebuilt from source and the whole sign-off run
set -u
limit_minutes=50
jobs=$(nproc)
start=$(date +%s)
passed=0
failed=0
broken=0

rm -rf build
mkdir -p build
: > build/stages.txt

stage() {  # name command...
    name=$1
    shift
    if [ "$broken" -ne 0 ]; then
        echo "== $name: not run, an earlier stage failed"
        failed=$((failed + 1))
        return 1
    fi
    echo "== $name"
    t0=$(date +%s)
    "$@"
    rc=$?
    seconds=$(($(date +%s) - t0))
    echo "== $name: $seconds s, exit $rc"
    echo "$name $seconds $rc" >> build/stages.txt
    if [ "$rc" -eq 0 ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        broken=1
    fi
    return "$rc"
}

unit_tests() {
    sh tests/run.sh > build/unit.txt 2>&1
    rc=$?
    cat build/unit.txt
    set -- $(grep -E '^[0-9]+ passed, [0-9]+ failed$' build/unit.txt | tail -n 1)
    unit_passed=${1:-0}
    unit_failed=${3:-1}
    return "$rc"
}

threshold_sims() {
    sh tests/benches/thresholds_sim.sh > build/thresholds_sim.txt 2>&1
    rc=$?
    cat build/thresholds_sim.txt
    set -- $(grep -E '^[0-9]+ passed, [0-9]+ failed$' build/thresholds_sim.txt | tail -n 1)
    sim_passed=${1:-0}
    sim_failed=${3:-1}
    return "$rc"
}

signoff_run() {
    signoff run signoff/zh33.toml > build/signoff.txt 2>&1
    rc=$?
    cat build/signoff.txt
    verdict=$(tail -n 1 build/signoff.txt)
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) return 0 ;;
        *) echo "signoff ended in: $verdict"; return 1 ;;
    esac
}

unit_passed=0
unit_failed=0
sim_passed=0
sim_failed=0
stage setup sh tools/setup.sh
stage unit-tests unit_tests
broken=0
stage views make views
stage extract make extract
stage threshold-sims threshold_sims
broken=0
stage characterise make -j"$jobs" lib
stage signoff signoff_run

echo "== open items (signoff/pending)"
cat signoff/pending

total=$(($(date +%s) - start))
echo "== stage times (s)"
cat build/stages.txt
sh tools/budget.sh "$total" $((limit_minutes * 60)) || failed=$((failed + 1))
echo "$((passed + unit_passed + sim_passed)) passed, $((failed + unit_failed + sim_failed)) failed"
[ "$failed" -eq 0 ] && [ "$unit_failed" -eq 0 ] && [ "$sim_failed" -eq 0 ]
