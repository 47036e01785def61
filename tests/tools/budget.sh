#!/bin/sh
# the CI time budget
. tests/lib.sh

expect_pass "a run exactly at the limit" sh tools/budget.sh 3000 3000
expect_fail "a run one second past the limit" "longer than its limit" sh tools/budget.sh 3001 3000
expect_fail "a garbled time" "whole numbers" sh tools/budget.sh 12s 3000
expect_fail "a missing time" "whole numbers" sh tools/budget.sh "" 3000
expect_fail "a negative time" "whole numbers" sh tools/budget.sh -5 3000

summary
