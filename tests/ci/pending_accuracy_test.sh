#!/usr/bin/env bash
# Cases for .ci/pending_accuracy.sh: each row below must pass or fail as marked.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
check="$root/.ci/pending_accuracy.sh"
limits="$root/signoff/wirco.limits.toml"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

expect() { # status, pending text
  printf '%b' "$2" > "$work/pending"
  "$check" "$work/pending" "$limits" > "$work/out" 2>&1
  local got=$?
  if [ "$got" -ne "$1" ]; then
    echo "FAIL: expected $1, got $got for: $2"
    cat "$work/out"
    failures=$((failures + 1))
  fi
}

# LISTS THAT PASS
expect 0 ''
expect 0 'unbuilt:recovery              the recovery rows are not built\n'
expect 0 'unbuilt:recovery-spread       the bootstrap spread is not reported\n'
expect 0 'wirco:faults                  no fault is planted yet\n'
expect 0 'miss:*                        own test cases that fail\n'

# ACCURACY ROWS
expect 1 'wirco:spec:surface_unseen_type1   3% off\n'
expect 1 'wirco:spec:engine_period_type2    1.2% off\n'
expect 1 'wirco:spec:*                      all of them\n'
expect 1 'wirco:spec                        all of them\n'
expect 1 'wirco:*                           everything\n'
expect 1 '*:spec:sta_*                      not yet\n'
expect 1 'wirco:spec:recovery_outside_r     tool: the bench crashed\n'
expect 1 'miss:surface_unseen_type2         a listed miss\n'
expect 1 'wirco:spec:layer_rc_openroad      0.2% off\n'
expect 1 'wirco:spec:spef_nets              type III written at minimum width\n'
expect 1 'wirco:spec:spef_*                 not yet\n'
expect 1 '*:spec:spef_nets                  not yet\n'

# INPUTS THAT CANNOT BE READ
expect 2 'wirco:spec\n'
expect 2 'no-colon-here   a reason\n'
"$check" "$work/none" "$limits" > /dev/null 2>&1
[ $? -eq 2 ] || { echo "FAIL: a missing pending list must fail"; failures=$((failures + 1)); }
"$check" "$work/pending" "$work/none" > /dev/null 2>&1
[ $? -eq 2 ] || { echo "FAIL: a missing limits file must fail"; failures=$((failures + 1)); }

[ "$failures" -eq 0 ] && echo "pending_accuracy: every case as expected"
exit $((failures > 0))
