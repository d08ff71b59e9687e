#!/usr/bin/env bash
# Usage: pending_accuracy_test.sh
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
check="$root/.ci/pending_accuracy.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# FIXTURES
# The live configuration gains its direct and sta rows elsewhere, so every case reads these instead.
spec() { # row names
  local row
  for row in "$@"; do
    printf '[[spec]]\nname = "%s"\nfigure = "%s.worst_pct"\nmax = 1\nunit = "%%"\n\n' "$row" "$row"
  done
}
direct_rows="direct_type1 direct_type2 direct_type3 direct_type4"
sta_rows="sta_type1 sta_type2 sta_type3 sta_type4"

# shellcheck disable=SC2086
{
  { echo 'kind = "models"'; echo; spec surface_unseen_type1 recovery_outside_r $direct_rows $sta_rows; } > "$work/full.toml"
  spec $direct_rows > "$work/direct.toml"
  { echo 'include = "direct.toml"'; echo; spec $sta_rows spef_widths; } > "$work/sta.toml"
  spec direct_type1 direct_type3 direct_type4 $sta_rows > "$work/no_direct2.toml"
  spec $direct_rows sta_type1 sta_type2 sta_type4 > "$work/no_sta3.toml"
  spec $direct_rows sta_type1 sta_type2 > "$work/no_sta34.toml"
  { printf '[[bench]]\nname = "direct_type2"\n\n'; spec direct_type1 direct_type3 direct_type4 $sta_rows; } > "$work/bench_direct2.toml"
}

header='# Types left out of the written SPEF and Verilog.\n\n'
full="$work/full.toml"

run() { # pending text, omitted text, configuration files...
  printf '%b' "$1" > "$work/pending"
  printf '%b' "$2" > "$work/omitted"
  shift 2
  "$check" "$work/pending" "$work/omitted" "$@" > "$work/out" 2>&1
}

report() { # expected status, got status, case
  if [ "$2" -ne "$1" ]; then
    echo "FAIL: expected $1, got $2 for: $3"
    cat "$work/out"
    failures=$((failures + 1))
  fi
}

expect() { # status, pending text, [omitted text, configuration files...]
  local status=$1 pending=$2 omitted=${3:-$header}
  shift $(($# < 3 ? $# : 3))
  [ $# -eq 0 ] && set -- "$full"
  run "$pending" "$omitted" "$@"
  report "$status" $? "$pending | $omitted | $*"
}

said() { # text the last case must print
  grep -qF -- "$1" "$work/out" || { echo "FAIL: no line names $1"; cat "$work/out"; failures=$((failures + 1)); }
}

# LISTS THAT PASS
expect 0 ''
expect 0 'unbuilt:recovery              the recovery rows are not built\n'
expect 0 'unbuilt:recovery-spread       the bootstrap spread is not reported\n'
expect 0 'wirco:faults                  no fault is planted yet\n'
expect 0 'miss:*                        own test cases that fail\n'
expect 0 'omitted:spef-type3   sta_type3 9.9 % off\n' "$header"'spef-type3    sta_type3 9.9 %: the ring path misses\n' "$full"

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
expect 1 'wirco:spec:direct_type3           not yet\n'
expect 1 'wirco:spec:spef_widths            2% off\n' "$header" "$work/direct.toml" "$work/sta.toml"
said spef_widths

# DIRECT ROWS
expect 1 '' "$header" "$work/no_direct2.toml"
said direct_type2
expect 1 '' "$header" "$work/bench_direct2.toml"
said direct_type2
expect 1 '' "$header" "$work/sta.toml"
said direct_type1
expect 0 '' "$header" "$work/direct.toml" "$work/sta.toml"
expect 0 '' "$header" "$work/sta.toml" "$work/direct.toml"

# STA ROWS AND OMITTED TYPES
expect 1 '' "$header" "$work/no_sta3.toml"
said sta_type3
expect 0 'omitted:spef-type3   sta_type3 12.4 % off\n' "$header"'spef-type3    sta_type3 12.4 %: the ring path misses\n' "$work/no_sta3.toml"
expect 1 'omitted:spef-type3   sta_type3 12.4 % off\n' "$header"'spef-type3    sta_type3 12.4 %: the ring path misses\n' "$work/no_sta34.toml"
said sta_type4
expect 0 'omitted:spef-type3   sta_type3 12.4 % off\nomitted:spef-type4   sta_type4 7.0 % off\n' \
  "$header"'spef-type3    sta_type3 12.4 %: misses\nspef-type4    sta_type4 7.0 %: misses\n' "$work/no_sta34.toml"
expect 1 '' "$header"'spef-type3    sta_type3 12.4 %: the ring path misses\n' "$work/no_sta3.toml"
said omitted:spef-type3
expect 1 'omitted:spef-type4   sta_type4 7.0 % off\n' "$header"'spef-type3    sta_type3 12.4 %: the ring path misses\n' "$work/no_sta3.toml"
expect 1 'omitted:spef-type2   sta_type2 3.1 % off\n'
said spef-type2
expect 1 'omitted:spef-type5   no such type\n'
expect 1 'omitted:spef-type*   all of them\n' "$header"'spef-type3    sta_type3 12.4 %: misses\n'

# INPUTS THAT CANNOT BE READ
expect 2 'wirco:spec\n'
expect 2 'no-colon-here   a reason\n'
expect 2 'no-colon-here   a reason\nwirco:spec:direct_type1   not yet\n'
expect 2 '' 'spef-type9    sta_type9 1 %: no such type\n'
said "$work/omitted:1"
expect 2 '' 'sta_type3    12.4 %: the row, not the type\n'
expect 2 '' "$header"'spef-type3    12.4 %: misses\nspef-type3    12.4 %: misses again\n'
said "$work/omitted:4"
expect 2 '' "$header"'spef-type3\n'
said "$work/omitted:3"
expect 2 '' "$header"'spef-type3   \t \n'
expect 2 'omitted:spef-type3   12.4 % off\n' 'spef-type3\n' "$work/no_sta3.toml"

run '' "$header" "$full"
"$check" "$work/none" "$work/omitted" "$full" > "$work/out" 2>&1
report 2 $? "a missing pending list"
"$check" "$work/pending" "$work/none" "$full" > "$work/out" 2>&1
report 2 $? "a missing omitted list"
said "$work/none"
"$check" "$work/pending" "$work" "$full" > "$work/out" 2>&1
report 2 $? "a folder for the omitted list"
"$check" "$work/pending" "$work/omitted" "$work/none" > "$work/out" 2>&1
report 2 $? "a missing configuration file"
"$check" "$work/pending" "$work/omitted" "$full" "$work/none" > "$work/out" 2>&1
report 2 $? "a missing second configuration file"
said "$work/none"
"$check" "$work/pending" "$work/omitted" > "$work/out" 2>&1
report 2 $? "no configuration file"

[ "$failures" -eq 0 ] && echo "pending_accuracy: every case as expected"
exit $((failures > 0))
