#!/usr/bin/env bash
# Usage: pending_accuracy.sh PENDING OMITTED CONFIG [CONFIG...]
set -u
if [ $# -lt 3 ]; then
  echo "usage: pending_accuracy.sh PENDING OMITTED CONFIG [CONFIG...]" >&2
  exit 2
fi
pending=$1
omitted=$2
shift 2
configs=("$@")
name=wirco
types="1 2 3 4"

for file in "$pending" "$omitted" "${configs[@]}"; do
  if [ ! -f "$file" ] || [ ! -r "$file" ]; then
    echo "pending_accuracy: cannot read $file" >&2
    exit 2
  fi
done

# A garbled input ends the run with 2 even when a row also fails with 1.
status=0
fail() { [ "$status" -eq 0 ] && status=1; echo "pending_accuracy: $*" >&2; }
garbled() { status=2; echo "pending_accuracy: $*" >&2; }

# CONFIGURATION ROWS
# Only names under [[spec]] count: a bench or cell that happens to be called direct_type1 is no row.
rows=$(awk '
  /^[[:space:]]*\[/ { spec = ($0 ~ /^[[:space:]]*\[\[[[:space:]]*spec[[:space:]]*\]\]/); next }
  spec && /^[[:space:]]*name[[:space:]]*=[[:space:]]*"[^"]*"/ {
    sub(/^[^"]*"/, ""); sub(/".*/, ""); print
  }' "${configs[@]}")
has_row() { grep -qxF -- "$1" <<< "$rows"; }

# ACCURACY ROWS
prefixes="surface_unseen engine_period recovery direct sta layer_rc spef"
candidates="$rows"
for prefix in $prefixes; do
  for type in $types; do
    candidates="$candidates ${prefix}_type$type"
  done
done
candidates="$candidates recovery_outside_c recovery_outside_r recovery_inside_c recovery_inside_r layer_rc_openroad spef_nets"
accuracy=""
for row in $candidates; do
  for prefix in $prefixes; do
    case "$row" in "${prefix}_"*) accuracy="$accuracy $row" ;; esac
  done
done

# OMITTED TYPES
declare -A listed=()
number=0
while IFS= read -r line || [ -n "$line" ]; do
  number=$((number + 1))
  trimmed=${line#"${line%%[![:space:]]*}"}
  [ -z "$trimmed" ] && continue
  [[ "$trimmed" == "#"* ]] && continue
  key=${trimmed%%[[:space:]]*}
  reason=${trimmed#"$key"}
  if [[ ! "$key" =~ ^spef-type[1-4]$ ]]; then
    garbled "$omitted:$number is not a key spef-type1 .. spef-type4: $line"
  elif [ -z "${reason//[[:space:]]/}" ]; then
    garbled "$omitted:$number gives $key without a reason: $line"
  elif [ -n "${listed[$key]:-}" ]; then
    garbled "$omitted:$number lists $key again after line ${listed[$key]}: $line"
  else
    listed[$key]=$number
  fi
done < "$omitted"

# PENDING ROWS
declare -A pending_omitted=()
number=0
while IFS= read -r line || [ -n "$line" ]; do
  number=$((number + 1))
  [ -z "${line//[[:space:]]/}" ] && continue
  key=${line%%[[:space:]]*}
  reason=${line#"$key"}
  if [ -z "${reason//[[:space:]]/}" ] || [[ "$key" != *:* ]]; then
    garbled "$pending:$number is not a key with a reason: $line"
    continue
  fi

  # A key NAME:CHECK covers every item of that check.
  pattern=$key
  [ "$(grep -o ':' <<< "$key" | wc -l)" -eq 1 ] && pattern="$key:*"
  for row in $accuracy; do
    # shellcheck disable=SC2053
    if [[ "$name:spec:$row" == $pattern ]]; then
      fail "$pending:$number covers the accuracy row $row: $line"
    fi
  done
  if [[ "$key" =~ ^[^[:space:]]*:(spec:)?(surface_unseen|engine_period|recovery|direct|sta|layer_rc|spef)_ ]]; then
    fail "$pending:$number names an accuracy row: $line"
  fi

  if [[ "$key" == omitted:spef-* ]]; then
    type_key=${key#omitted:}
    if [ -z "${listed[$type_key]:-}" ]; then
      fail "$pending:$number omits $type_key, which is not on $omitted: $line"
    else
      pending_omitted[$type_key]=$number
    fi
  fi
done < "$pending"

# DIRECT AND STA ROWS
for type in $types; do
  has_row "direct_type$type" || fail "row direct_type$type is missing from ${configs[*]}"
done
for type in $types; do
  [ -n "${listed[spef-type$type]:-}" ] && continue
  has_row "sta_type$type" || fail "row sta_type$type is missing from ${configs[*]}, and spef-type$type is not on $omitted"
done
for type in $types; do
  [ -z "${listed[spef-type$type]:-}" ] && continue
  [ -n "${pending_omitted[spef-type$type]:-}" ] && continue
  fail "$omitted:${listed[spef-type$type]} lists spef-type$type, but $pending has no row omitted:spef-type$type"
done

exit "$status"
