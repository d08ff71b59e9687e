#!/usr/bin/env bash
# Fails when a row of the pending list covers an accuracy row, which must never be pending.
# Usage: pending_accuracy.sh PENDING LIMITS [NAME]
set -u
pending=${1:?pending list}
limits=${2:?limits file}
name=${3:-wirco}

[ -r "$pending" ] || { echo "pending_accuracy: cannot read $pending" >&2; exit 2; }
[ -r "$limits" ] || { echo "pending_accuracy: cannot read $limits" >&2; exit 2; }

# ACCURACY ROWS
prefixes="surface_unseen engine_period recovery direct sta layer_rc spef"
rows=$(sed -n -E 's/^name *= *"([a-z0-9_]+)".*/\1/p' "$limits")
for prefix in $prefixes; do
  rows="$rows ${prefix}_type1 ${prefix}_type2 ${prefix}_type3 ${prefix}_type4"
done
rows="$rows recovery_outside_c recovery_outside_r recovery_inside_c recovery_inside_r layer_rc_openroad spef_nets"
accuracy=""
for row in $rows; do
  for prefix in $prefixes; do
    case "$row" in "${prefix}_"*) accuracy="$accuracy $row" ;; esac
  done
done

# PENDING ROWS
status=0
number=0
while IFS= read -r line || [ -n "$line" ]; do
  number=$((number + 1))
  [ -z "${line//[[:space:]]/}" ] && continue
  key=${line%%[[:space:]]*}
  reason=${line#"$key"}
  if [ -z "${reason//[[:space:]]/}" ] || [[ "$key" != *:* ]]; then
    echo "pending_accuracy: $pending:$number is not a key with a reason: $line" >&2
    status=2
    continue
  fi

  # A key NAME:CHECK covers every item of that check.
  pattern=$key
  [ "$(grep -o ':' <<< "$key" | wc -l)" -eq 1 ] && pattern="$key:*"
  for row in $accuracy; do
    # shellcheck disable=SC2053
    if [[ "$name:spec:$row" == $pattern ]]; then
      echo "pending_accuracy: $pending:$number covers the accuracy row $row: $line" >&2
      status=1
    fi
  done
  if [[ "$key" =~ ^[^[:space:]]*:(spec:)?(surface_unseen|engine_period|recovery|direct|sta|layer_rc|spef)_ ]]; then
    echo "pending_accuracy: $pending:$number names an accuracy row: $line" >&2
    status=1
  fi
done < "$pending"
exit $status
