#!/bin/sh
# the test command: unit tests, then every view rebuilt from source and the whole sign-off run
set -u
limit_minutes=50
jobs=$(nproc)
start=$(date +%s)
passed=0
failed=0
broken=0

# python steps run in the project's environment, which setup makes
PATH="$(pwd)/.venv/bin:$PATH"
export PATH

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

# a test script, whose own "N passed, N failed" line adds to the totals
tests_from() {  # log script [argument...]
    log=$1
    script=$2
    shift 2
    sh "$script" "$@" > "$log" 2>&1
    rc=$?
    cat "$log"
    set -- $(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    tests_passed=$((tests_passed + ${1:-0}))
    tests_failed=$((tests_failed + ${3:-1}))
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

# a routed check alone, whose verdict with --only is SIGNOFF PARTIAL when every item passed
signoff_routed() {  # configuration
    signoff run "signoff/$1.toml" --only routed > "build/signoff_$1.txt" 2>&1
    rc=$?
    cat "build/signoff_$1.txt"
    verdict=$(tail -n 1 "build/signoff_$1.txt")
    case "$verdict" in
        "SIGNOFF PARTIAL"*) [ "$rc" -eq 0 ] && return 0 ;;
    esac
    echo "routed check of $1 ended in: $verdict"
    return 1
}

tests_passed=0
tests_failed=0
stage setup sh tools/setup.sh
stage unit-tests tests_from build/unit.txt tests/run.sh
broken=0
stage netlist tests_from build/netlist.txt tests/invariants/netlist.sh
broken=0
stage views make views
stage extract make extract
stage block tests_from build/block.txt tests/block/block.sh
broken=0
stage wide-mapping tests_from build/wide_mapping.txt tests/block/wide.sh mapping
stage wide-invariants tests_from build/wide_invariants.txt tests/block/wide.sh invariants
stage wide-flow tests_from build/wide_flow.txt tests/block/wide.sh flow
stage wide-gds tests_from build/wide_gds.txt tests/block/wide.sh gds
stage wide-routed signoff_routed zh33_wide
broken=0
stage arrangement tests_from build/arrangement.txt tests/block/arrangement.sh
stage arrangement-routed signoff_routed zh33_arrangement
broken=0
stage lead-sims tests_from build/lead_sim.txt tests/benches/lead_sim.sh
broken=0
stage threshold-sims tests_from build/thresholds_sim.txt tests/benches/thresholds_sim.sh
broken=0
stage glitch-sims tests_from build/glitch_sim.txt tests/benches/glitch_sim.sh
broken=0
stage performance-sims tests_from build/performance_sim.txt tests/benches/performance_sim.sh
broken=0
stage holding-sims tests_from build/holding_sim.txt tests/benches/holding_sim.sh
broken=0
stage study-sims tests_from build/study_sim.txt tests/study/smoke.sh
broken=0
stage study-windows tests_from build/study_windows.txt tests/study/windows.sh
broken=0
stage characterise make -j"$jobs" lib
stage signoff signoff_run

echo "== open items (signoff/pending)"
cat signoff/pending

total=$(($(date +%s) - start))
echo "== stage times (s)"
cat build/stages.txt
sh tools/budget.sh "$total" $((limit_minutes * 60)) || failed=$((failed + 1))
echo "$((passed + tests_passed)) passed, $((failed + tests_failed)) failed"
[ "$failed" -eq 0 ] && [ "$tests_failed" -eq 0 ]
