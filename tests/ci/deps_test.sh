#!/usr/bin/env bash
# Usage: deps_test.sh
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
deps="$root/.ci/deps.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

fail() {
  echo "FAIL: $1"
  [ -f "$work/out" ] && cat "$work/out"
  failures=$((failures + 1))
}

# FAKE TOOLS
# dpkg-query reports every package installed except those listed in $work/missing, id prints $work/uid and
# apt-get records its arguments, so no case needs root or changes the machine.
mkdir -p "$work/bin"
cat > "$work/bin/dpkg-query" << 'FAKE'
#!/bin/bash
package=${!#}
grep -qx -- "$package" "$FAKE_WORK/missing" && exit 1
printf installed
FAKE
printf '#!/bin/bash\ncat "$FAKE_WORK/uid"\n' > "$work/bin/id"
printf '#!/bin/bash\necho "$*" >> "$FAKE_WORK/apt"\n' > "$work/bin/apt-get"
chmod +x "$work/bin/"*

run() { # missing packages (one a line), uid
  printf '%b' "$1" > "$work/missing"
  echo "$2" > "$work/uid"
  rm -f "$work/apt"
  FAKE_WORK=$work PATH="$work/bin:$PATH" "$deps" > "$work/out" 2>&1
}

# EVERY PACKAGE THERE
run '' 1000
status=$?
[ "$status" -eq 0 ] || fail "all installed: status $status"
[ -f "$work/apt" ] && fail "all installed: apt-get was run"

# ONE MISSING, NOT ROOT
run 'libcli11-dev\n' 1000
status=$?
[ "$status" -eq 1 ] || fail "one missing as a user: status $status"
grep -q 'missing.*libcli11-dev' "$work/out" || fail "one missing as a user: the package is not named"
grep -q 'apt-get install libcli11-dev$' "$work/out" || fail "one missing as a user: no install line"
[ -f "$work/apt" ] && fail "one missing as a user: apt-get was run"

# TWO MISSING, ROOT
run 'gnuplot-nox\ncmake\n' 0
status=$?
[ "$status" -eq 0 ] || fail "two missing as root: status $status"
grep -qx 'install -y -q --no-install-recommends cmake gnuplot-nox' "$work/apt" ||
  fail "two missing as root: apt-get was not asked for exactly the two, in list order"

# NO DPKG-QUERY
mkdir -p "$work/bare"
ln -s "$(command -v bash)" "$work/bare/bash"
FAKE_WORK=$work PATH="$work/bare" "$deps" > "$work/out" 2>&1
status=$?
[ "$status" -eq 1 ] || fail "no dpkg-query: status $status"
grep -q 'dpkg-query is not on PATH' "$work/out" || fail "no dpkg-query: not named"

# ONE LIST
# .ci/run installs through the script and names no package of its own.
grep -qx '\.ci/deps\.sh' "$root/.ci/run" || fail ".ci/run does not run .ci/deps.sh"
grep -n 'apt-get\|apt ' "$root/.ci/run" > "$work/out" && fail ".ci/run installs packages of its own"
"$deps" --list > "$work/list"
[ "$(wc -l < "$work/list")" -ge 10 ] || fail "the list holds $(wc -l < "$work/list") packages"
for package in libcli11-dev libeigen3-dev nlohmann-json3-dev libgtest-dev; do
  grep -qx "$package" "$work/list" || fail "$package is not on the list"
done

# MAKE CALIBRATE
# It installs from the list, builds only the wirco binary and passes JOBS on, by default the cores nproc counts.
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u JOBS make -n -C "$root" calibrate JOBS=3 > "$work/out" 2>&1 || fail "make -n calibrate failed"
grep -q '^\.ci/deps\.sh$' "$work/out" || fail "make calibrate does not run .ci/deps.sh"
grep -q 'cmake --build build/cmake --target wirco -j 3$' "$work/out" || fail "make calibrate builds more than wirco"
grep -q 'cmake --build build/cmake -j' "$work/out" && fail "make calibrate builds every target"
grep -q 'wirco --kit kits/sky130hd.toml calibrate --jobs 3 ' "$work/out" || fail "make calibrate does not pass JOBS as --jobs"
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u JOBS make -n -C "$root" calibrate > "$work/out" 2>&1
grep -q "wirco --kit kits/sky130hd.toml calibrate --jobs $(nproc) " "$work/out" || fail "JOBS does not default to nproc ($(nproc))"
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u JOBS make -n -C "$root" test JOBS=3 > "$work/out" 2>&1
grep -q '^\.ci/deps\.sh$' "$work/out" || fail "make test does not run .ci/deps.sh"
grep -q 'cmake --build build/cmake -j 3$' "$work/out" || fail "make test does not build the tests"

[ "$failures" -eq 0 ] && echo "deps: every case passed"
exit $((failures > 0))
