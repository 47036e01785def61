#!/bin/sh
# every unit test script; each prints its own "N passed, N failed" line
passed=0
failed=0
for script in tests/tech/site_lef.sh tests/magic/frame.sh tests/char/run.sh tests/char/plan.sh tests/benches/thresholds.sh tests/benches/glitch.sh tests/benches/performance.sh tests/benches/performance_liberty.sh tests/benches/holding.sh tests/benches/lead.sh tests/study/count.sh tests/study/deck.sh tests/study/report.sh tests/study/record.sh tests/study/settle_sta.sh tests/invariants/tool.sh tests/block/flow.sh tests/block/hvntm.sh tests/tools/budget.sh tests/tools/distribution.sh; do
    echo "-- $script"
    if [ ! -f "$script" ]; then
        echo "FAIL $script is missing"
        failed=$((failed + 1))
        continue
    fi
    out=$(sh "$script" 2>&1)
    rc=$?
    printf '%s\n' "$out"
    line=$(printf '%s\n' "$out" | grep -E '^[0-9]+ passed, [0-9]+ failed$' | tail -n 1)
    if [ -z "$line" ]; then
        echo "FAIL $script printed no count"
        failed=$((failed + 1))
        continue
    fi
    set -- $line
    passed=$((passed + $1))
    failed=$((failed + $3))
    if [ "$rc" -ne 0 ] && [ "$3" -eq 0 ]; then
        echo "FAIL $script exited $rc"
        failed=$((failed + 1))
    fi
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
