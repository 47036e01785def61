#!/bin/sh
# budget.sh SECONDS LIMIT: fails when a run took longer than its limit, or either figure is not a whole number
case "${1:-}:${2:-}" in
    *[!0-9:]*|:*|*:) echo "budget: '${1:-}' and '${2:-}' must both be whole numbers of seconds" >&2; exit 2 ;;
esac
echo "== total: $1 s, limit $2 s"
if [ "$1" -gt "$2" ]; then
    echo "budget: the run took $1 s, longer than its limit of $2 s"
    exit 1
fi
