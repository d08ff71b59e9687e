#!/usr/bin/env bash
set -euo pipefail
export LC_ALL=C

wirco=${WIRCO:-build/cmake/bin/wirco}
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
window=5  # periods in the engine's meter window
# BENCH_JOBS limits the process counts, for example BENCH_JOBS="1 2" while the host is busy.
counts=$(printf '%s\n' ${BENCH_JOBS:-1 2 $(nproc)} | sort -nu)
fewest=$(head -n 1 <<<"$counts")

fail() {
    echo "bench/sweep.sh: $*" >&2
    exit 1
}

elapsed() {
    awk -v start="$1" -v end="$EPOCHREALTIME" 'BEGIN { printf "%.2f", end - start }'
}

# point c_scale r_scale period_s cycles step_s, one line per run
runs_of() {
    awk -F ': ' '
        /"(point|c_scale|r_scale|period_s|cycles|step_s)"/ {
            key = $1; gsub(/[ "]/, "", key)
            value = $2; gsub(/[",]/, "", value)
            run[key] = value
        }
        /^    }/ { print run["point"], run["c_scale"], run["r_scale"], run["period_s"], run["cycles"], run["step_s"] }
    ' "$1"
}

# Engine deck lines between the title and the netlist include
engine_models() {
    sed -n '2,/netlists\/rosc_type/p' "$1" | sed '$d'
}

scaled_netlist() {
    awk -v c_scale="$2" -v r_scale="$3" '
        tolower($1) ~ /^[rc]wire/ && $4 !~ /^[0-9.eE+-]+$/ { print FILENAME ": " $1 " has no plain value" > "/dev/stderr"; exit 1 }
        tolower($1) ~ /^rwire/ { $4 = sprintf("%.12g", $4 * r_scale) }
        tolower($1) ~ /^cwire/ { $4 = sprintf("%.12g", $4 * c_scale) }
        { print }
    ' "$1"
}

run_batch() {
    rm -f "$work/decks/$1"/*/run.log
    local start=$EPOCHREALTIME
    # .meas prints six digits unless told otherwise, too few to compare periods that agree to ppm.
    printf '%s\0' "$work/decks/$1"/*/ \
        | NGSPICE_MEAS_PRECISION=10 xargs -0 -n 1 -P "$2" bash -c 'cd "$1" && exec ngspice -b deck.sp >run.log 2>&1' _ \
        || fail "a $1 deck failed with $2 processes, see $work/decks/$1/*/run.log"
    elapsed "$start"
}

# Largest relative difference to the engine, and the deck that has it
compare_periods() {
    local cell point period_s log deck_ps
    while read -r cell point period_s; do
        log=$work/decks/$1/${cell}_$point/run.log
        deck_ps=$(awk '$1 == "period_ps" && $2 == "=" && $3 ~ /^[0-9.eE+-]+$/ { print $3 }' "$log")
        [[ -n $deck_ps ]] || fail "$log holds no period_ps"
        echo "${cell}_$point $period_s $deck_ps"
    done <"$work/engine_periods.txt" \
        | awk '{ difference = $3 / ($2 * 1e12) - 1; if (difference < 0) difference = -difference
                 if (difference >= worst) { worst = difference; deck = $1 } }
               END { printf "%.2g %s\n", worst, deck }'
}

[[ -f corners/sky130hd.toml ]] || fail "run it from the repository root"
[[ -x $wirco ]] || fail "$wirco is not built"
work=$(mktemp -d "${TMPDIR:-/tmp}/wirco_sweep.XXXXXX")

echo "date     $(date '+%Y-%m-%d %H:%M:%S %Z')"
echo "nproc    $(nproc)"
echo "ngspice  $(ngspice --version | awk '/ngspice-/ && !seen { sub(/^\*+ */, ""); print; seen = 1 }')"
echo "load     $(cut -d ' ' -f 1-3 /proc/loadavg) (1, 5, 15 min) at the start"
echo "work     $work"

# ENGINE SWEEPS
declare -A sweep_seconds lib_seconds direct_seconds
for count in $counts; do
    start=$EPOCHREALTIME
    "$wirco" --out "$work/sweep_$count" sweep --jobs "$count" >"$work/sweep_$count.log" 2>&1 \
        || fail "the sweep with $count workers failed, see $work/sweep_$count.log"
    sweep_seconds[$count]=$(elapsed "$start")
done

# BATCH DECKS
# The steps and periods come from the sweep with the fewest workers (1 unless BENCH_JOBS says otherwise).
# With more workers than types a type is split over several run folders, so the type is read from each result.
reference=$work/sweep_$fewest
for result in "$reference"/runs/*/result.json; do
    run_folder=$(dirname "$result")
    case $(awk -F '"' '/^  "type"/ { print $4 }' "$result") in
        I) cell=rosc_type1 ;;
        II) cell=rosc_type2 ;;
        III) cell=rosc_type3 ;;
        IV) cell=rosc_type4 ;;
        *) fail "$result names no oscillator type" ;;
    esac
    while read -r point c_scale r_scale period_s cycles step_s; do
        step=$(printf '%.6g' "$step_s")
        stop=$(awk -v period="$period_s" -v cycles="$cycles" 'BEGIN { printf "%.6g", period * (cycles + 2) }')
        for flavor in lib direct; do
            folder=$work/decks/$flavor/${cell}_$point
            mkdir -p "$folder"
            printf 'set %s\n' num_threads=1 ng_nomodcheck ngbehavior=hsa norefvalue numdgt=10 >"$folder/.spiceinit"
            {
                echo "* $cell at $point, C x $c_scale, R x $r_scale, models by $flavor"
                if [[ $flavor == lib ]]; then
                    echo ".lib \"$library\" tt"
                else
                    engine_models "$run_folder/$cell.sp"
                fi
                scaled_netlist "$reference/netlists/$cell.sp" "$c_scale" "$r_scale"
                cat <<EOF
.temp 25
vdd vdd 0 1.8
ven en 0 pwl(0 0 10p 0 20p 1.8)
xosc en probe vdd 0 $cell
.save v(probe)
.tran $step $stop 0 $step
.meas tran first_rise when v(probe)=0.9 rise=$((cycles - window + 1))
.meas tran last_rise when v(probe)=0.9 rise=$((cycles + 1))
.meas tran period_ps param='(last_rise - first_rise) / $window * 1e12'
.end
EOF
            } >"$folder/deck.sp"
        done
        echo "$cell $point $period_s" >>"$work/engine_periods.txt"
    done < <(runs_of "$result")
done
[[ $(wc -l <"$work/engine_periods.txt") -eq 20 ]] || fail "the sweep has $(wc -l <"$work/engine_periods.txt") runs, not 20"

# BATCH RUNS
worst_lib="0 none"
worst_direct="0 none"
for count in $counts; do
    lib_seconds[$count]=$(run_batch lib "$count")
    worst=$(compare_periods lib)
    worst_lib=$(printf '%s\n%s\n' "$worst_lib" "$worst" | sort -g | tail -n 1)
    direct_seconds[$count]=$(run_batch direct "$count")
    worst=$(compare_periods direct)
    worst_direct=$(printf '%s\n%s\n' "$worst_direct" "$worst" | sort -g | tail -n 1)
done

# TABLE
echo "load     $(cut -d ' ' -f 1-3 /proc/loadavg) (1, 5, 15 min) at the end"
echo
printf '%9s %9s %12s %14s %12s %14s\n' processes "sweep s" "batch .lib s" "batch direct s" ".lib/sweep" "direct/sweep"
for count in $counts; do
    awk -v count="$count" -v sweep="${sweep_seconds[$count]}" -v lib="${lib_seconds[$count]}" \
        -v direct="${direct_seconds[$count]}" \
        'BEGIN { printf "%9d %9.2f %12.2f %14.2f %12.2f %14.2f\n", count, sweep, lib, direct, lib / sweep, direct / sweep }'
done
echo
speed_up() {
    awk -v from="$1" -v to="$2" -v before="${sweep_seconds[$1]}" -v after="${sweep_seconds[$2]}" \
        'BEGIN { printf "engine speed-up %d -> %d workers: %.2f\n", from, to, before / after }'
}
previous=
for count in $counts; do
    [[ -z $previous ]] || speed_up "$previous" "$count"
    previous=$count
done
[[ $(wc -l <<<"$counts") -lt 3 ]] || speed_up "$fewest" "$previous"
echo "largest relative period difference to the engine, batch .lib:   ${worst_lib% *} (${worst_lib#* })"
echo "largest relative period difference to the engine, batch direct: ${worst_direct% *} (${worst_direct#* })"
