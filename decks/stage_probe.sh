#!/usr/bin/env bash
# Writes decks/stage_estimate.toml from a batch ngspice run of decks/stage_probe.sp.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
extracted="$root/build/extracted"
for cell in sky130_fd_sc_hd__nand2_4 sky130_fd_sc_hd__inv_4; do
  [ -f "$extracted/$cell.spice" ] || { echo "stage_probe: $extracted/$cell.spice is missing (run signoff extract)" >&2; exit 1; }
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" "$work/.spiceinit"
sed -e "s|@PDK_ROOT@|$PDK_ROOT|" -e "s|@EXTRACTED@|$extracted|" "$root/decks/stage_probe.sp" > "$work/probe.sp"
(cd "$work" && ngspice -b probe.sp > probe.out 2>&1) || { cat "$work/probe.out" >&2; exit 1; }
if grep -q -E '^Error|failed' "$work/probe.out"; then cat "$work/probe.out" >&2; exit 1; fi

# Two loads give the slope (drive) and intercept (self load) of the mean of rise and fall delay.
awk -v vdd=1.8 '
  $1 == "probe" { n++; load[n] = $2 + 0; inv[n] = ($3 + $4) / 2; nand[n] = ($5 + $6) / 2; qa = -$7; qb = -$8 }
  END {
    if (n != 2) { print "stage_probe: expected two probe lines, got " n > "/dev/stderr"; exit 1 }
    dc = (load[2] - load[1]) * 1e-15
    inv_slope = (inv[2] - inv[1]) / dc; nand_slope = (nand[2] - nand[1]) / dc
    printf "# Written by decks/stage_probe.sh from decks/stage_probe.sp (ngspice, tt, 1.8 V, 25 C, extracted cells).\n"
    printf "# Used only for the period estimate that sets the time step and the stop time of a run.\n\n"
    printf "[sky130_fd_sc_hd__inv_4]\n"
    printf "output = \"Y\"\ndrive_ohm = %.1f\nself_ff = %.2f\ninput_ff = { A = %.3f }\n\n", inv_slope / log(2), (inv[1] - inv_slope * load[1] * 1e-15) / inv_slope * 1e15, qa / vdd * 1e15
    printf "[sky130_fd_sc_hd__nand2_4]\n"
    printf "output = \"Y\"\ndrive_ohm = %.1f\nself_ff = %.2f\ninput_ff = { B = %.3f }\n", nand_slope / log(2), (nand[1] - nand_slope * load[1] * 1e-15) / nand_slope * 1e15, qb / vdd * 1e15
  }' "$work/probe.out" > "$root/decks/stage_estimate.toml"
cat "$root/decks/stage_estimate.toml"
