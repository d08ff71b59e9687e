#!/usr/bin/env bash
set -euo pipefail
export LC_ALL=C

wirco=${WIRCO:-build/cmake/bin/wirco}
work=${BENCH_WORK:-build/bench/standin_cost}
sample=${BENCH_SAMPLE:-0}
# BENCH_JOBS runs that many configurations at once. One at a time is the default, to keep the CPU times apart.
jobs=${BENCH_JOBS:-1}

fail() {
    echo "bench/standin_cost.sh: $*" >&2
    exit 1
}

points_of() {
    case $1 in
        4) echo bench/standin/four.toml ;;
        8) echo tests/cases/standin/hidden_points.toml ;;
        16) echo bench/standin/sixteen.toml ;;
        *) fail "no points file for $1 oscillators" ;;
    esac
}

# ONE CONFIGURATION
# NAME is COUNT-grouped, COUNT-ungrouped or either with -klu, which reruns the written deck with .option klu.
run_one() {
    local name=$1 count=${1%%-*} folder=$work/$1
    rm -rf "$folder"
    mkdir -p "$folder"
    case $name in
        *-klu)
            local source=$work/${name%-klu}/standin/sample/decks/$sample
            [ -f "$source/sample.sp" ] || fail "$name needs the deck of ${name%-klu}, run it first"
            cp "$source/sample.sp" "$source/.spiceinit" "$folder/"
            sed -i 's/^\.option seed=.*/&\n.option klu/' "$folder/sample.sp"
            grep -q '^\.option klu$' "$folder/sample.sp" || fail "$name: no .option klu in the deck"
            (cd "$folder" && /usr/bin/time -f '%U %S %e %M' -o time.txt ngspice -b sample.sp >worker.log 2>&1) \
                || fail "$name: ngspice failed, see $folder/worker.log"
            grep -q 'Using KLU' "$folder/worker.log" || fail "$name: ngspice did not use KLU"
            ;;
        *-grouped | *-ungrouped)
            local flag=()
            [ "${name#*-}" = ungrouped ] && flag=(--ungrouped)
            /usr/bin/time -f '%U %S %e %M' -o "$folder/time.txt" \
                "$wirco" --out "$folder" standin-sample --sample "$sample" --points "$(points_of "$count")" \
                "${flag[@]}" >"$folder/stdout.txt" 2>&1 || fail "$name failed, see $folder/stdout.txt"
            ;;
        *) fail "unknown configuration $name" ;;
    esac
}

if [ "${1:-}" = --one ]; then
    run_one "$2"
    exit 0
fi

[ -x /usr/bin/time ] || fail "needs /usr/bin/time (Debian package time)"
[ -x "$wirco" ] || fail "no wirco binary at $wirco"
command -v ngspice >/dev/null || fail "ngspice is not on PATH"

# RUNS
printf '%s\n' 4-grouped 4-ungrouped 8-grouped 8-ungrouped 16-grouped 16-ungrouped \
    | xargs -P "$jobs" -n 1 "$0" --one
printf '%s\n' 8-grouped-klu 8-ungrouped-klu | xargs -P "$jobs" -n 1 "$0" --one

# periods of a log, name and value
periods_of() {
    awk '$1 ~ /_period[0-9]+$/ && $2 == "=" { print $1, $3 } $1 ~ /_period[0-9]+=$/ { sub(/=$/, "", $1); print $1, $2 }' "$1"
}

# TABLE
echo "sample $sample, $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -n 1), $(nproc) cores, BENCH_JOBS $jobs"
echo
echo "| Oscillators | Transients | Solver | CPU | Wall | Largest process |"
echo "|---|---|---|---|---|---|"
for name in 4-ungrouped 4-grouped 8-ungrouped 8-grouped 16-ungrouped 16-grouped 8-ungrouped-klu 8-grouped-klu; do
    folder=$work/$name
    read -r user system wall memory <"$folder/time.txt" || fail "$name has no time"
    case $name in
        *-klu) log=$folder/worker.log solver=KLU ;;
        *) log=$folder/standin/sample/runs/$sample/worker.log solver="Sparse 1.3" ;;
    esac
    trans=$(grep -c '^Initial Transient Solution' "$log") || fail "$name: no transient in $log"
    printf '| %s | %s | %s | %.1f s | %.1f s | %.0f MB |\n' "${name%%-*}" "$trans" "$solver" \
        "$(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }')" "$wall" "$(awk -v m="$memory" 'BEGIN { print m / 1024 }')"
done

# KLU AGAINST SPARSE
echo
for mode in grouped ungrouped; do
    sparse=$work/8-$mode/standin/sample/runs/$sample/worker.log
    klu=$work/8-$mode-klu/worker.log
    join <(periods_of "$sparse" | sort) <(periods_of "$klu" | sort) \
        | awk -v mode="$mode" '
            { difference = ($3 / $2 - 1); if (difference < 0) difference = -difference; count++
              if (difference > worst) { worst = difference; name = " (" $1 ")" } }
            END { if (count == 0) { print "no periods to compare" > "/dev/stderr"; exit 1 }
                  printf "8 %s: %d periods, KLU against Sparse at most %.2e relative%s, at the digits that .meas prints\n",
                         mode, count, worst, name }'
done
