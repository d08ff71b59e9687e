# Probes of two cases from the second review of the plan

These probes check two claims with plain batch ngspice and OpenSTA, outside the Wirco engine. `ring_probe.py` reads met1 from the kit's tech LEF, writes one deck per oscillator and point under `build/probes/issue4/runs/`, runs them at most two at a time and prints the tables below. The same script writes the two SPEF files for OpenSTA. `rosc_cut.v` is the ring cut at the NAND's B pin and `sta_ring.tcl` is the OpenSTA run.

## Deck

- nand2_4 (A on the enable at 1.8 V) and four inv_4, taken from the extracted cells in `build/extracted/`, with `.lib` tt from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` and `.temp 25`.
- Every stage wire is five pi sections (`rwire<stage>_<section>`, `cwire<stage>_<node>`), R and C scaled by the point's R and C scale.
- `.spiceinit` is the kit's `spinit` followed by `set num_threads=1`.
- The ring is started by `.ic` with alternating levels on the five stage outputs.
- The period is the mean of 20 cycles between the 6th and 26th rising 0.9 V crossings of the NAND output (`s1_0`), so five start-up cycles are skipped. The two halves of that window agreed within 15 ppm in every run.
- The maximum step is the period over 200. The run is repeated until the step is within 2% of the measured period over 200. Halving the step moved type I and type IV at (1.20, 0.60) by -0.013% and -0.012%.

## Commands

Run from the repository root with `PDK_ROOT` set and the extracted cells in place. The period sweep took 3 min 40 s on two cores.

```
python3 doc/probes/ring_probe.py periods --jobs 2
python3 doc/probes/ring_probe.py spef
PROBE_SPEF=build/probes/issue4/spef/type3_w028.spef sta -no_init -exit doc/probes/sta_ring.tcl
PROBE_SPEF=build/probes/issue4/spef/type3_w014.spef sta -no_init -exit doc/probes/sta_ring.tcl
```

The LEF gave 0.8929 ohm/um and 0.08474 fF/um at 0.14 um, and 0.4464 ohm/um and 0.08835 fF/um at 0.28 um.

## Periods

| Type | Point | C scale | R scale | R per wire (ohm) | C per wire (fF) | Max step (ps) | Period (ps) |
|---|---|---|---|---|---|---|---|
| I | outside | 1.20 | 0.60 | 53.6 | 10.17 | 3.11 | 622.4 |
| I | nominal | 1.00 | 1.00 | 89.3 | 8.47 | 2.93 | 586.5 |
| I | Cmax | 1.17 | 0.78 | 69.6 | 9.91 | 3.09 | 618.3 |
| I | Cmin | 0.83 | 1.22 | 108.9 | 7.03 | 2.77 | 554.5 |
| I | RCmax | 0.92 | 1.25 | 111.6 | 7.80 | 2.86 | 572.8 |
| I | RCmin | 1.08 | 0.75 | 67.0 | 9.15 | 3.00 | 600.1 |
| II | outside | 1.20 | 0.60 | 535.7 | 101.69 | 14.90 | 2979.9 |
| II | nominal | 1.00 | 1.00 | 892.9 | 84.74 | 13.54 | 2707.6 |
| II | Cmax | 1.17 | 0.78 | 696.4 | 99.15 | 14.97 | 2993.4 |
| II | Cmin | 0.83 | 1.22 | 1089.3 | 70.34 | 12.00 | 2400.3 |
| II | RCmax | 0.92 | 1.25 | 1116.1 | 77.96 | 13.10 | 2620.2 |
| II | RCmin | 1.08 | 0.75 | 669.6 | 91.52 | 13.92 | 2784.9 |
| III | outside | 1.20 | 0.60 | 267.9 | 106.02 | 14.78 | 2956.4 |
| IV | outside | 1.20 | 0.60 | 1607.1 | 305.07 | 46.75 | 9539.7 |
| IV | nominal | 1.00 | 1.00 | 2678.6 | 254.23 | 46.75 | 9346.1 |
| IV | Cmax | 1.17 | 0.78 | 2089.3 | 297.45 | 49.94 | 9988.7 |
| IV | Cmin | 0.83 | 1.22 | 3267.9 | 211.01 | 42.42 | 8482.9 |
| IV | RCmax | 0.92 | 1.25 | 3348.2 | 233.89 | 46.75 | 9420.9 |
| IV | RCmin | 1.08 | 0.75 | 2008.9 | 274.57 | 45.80 | 9159.4 |

Type I at nominal and at (1.20, 0.60) repeats the earlier probe (586.5 ps and 622.4 ps).

## Case 1: long-wire margin

The error is (D at corner - D at outside) / D at outside. The slope is the least-squares line over 0.1, 1 and 3 mm. "Slope x 3 mm" is the margin as the claim reads it, and "line at 3 mm" includes the line's intercept. Each gap is that value minus type IV's own error, in percentage points.

| Corner | Error I | Error II | Error IV | Slope (%/mm) | Slope x 3 mm | Gap (pp) | Line at 3 mm | Gap (pp) | I to II (%/mm) | II to IV (%/mm) |
|---|---|---|---|---|---|---|---|---|---|---|
| nominal | -5.77% | -9.14% | -2.03% | +1.668 | +5.00% | +7.03 | -2.92% | -0.89 | -3.734 | +3.553 |
| Cmax | -0.67% | +0.45% | +4.71% | +1.899 | +5.70% | +0.99 | +4.60% | -0.11 | +1.247 | +2.126 |
| Cmin | -10.92% | -19.45% | -11.08% | +0.651 | +1.95% | +13.03 | -12.75% | -1.67 | -9.474 | +4.185 |
| RCmax | -7.97% | -12.07% | -1.25% | +2.834 | +8.50% | +9.75 | -2.47% | -1.22 | -4.554 | +5.412 |
| RCmin | -3.60% | -6.54% | -3.99% | +0.101 | +0.30% | +4.29 | -4.54% | -0.56 | -3.272 | +1.278 |

The case holds at nominal, Cmin, RCmax and RCmin. There the slope times 3 mm is positive while type IV's own error is negative. At Cmax it does not hold, because both are positive and the gap is 0.99 pp, just inside the 1 pp limit.

At nominal the errors are close to the claim (-5.77%, -9.14% and -2.03% against about -5%, -9% and -2%), but the slope is +1.67 %/mm, not +1.3 %/mm, and it implies +5.0% at 3 mm. The claim's own rounded errors give +1.44 %/mm.

The error is not linear in wire length. It falls from type I to type II and rises again to type IV at every corner except Cmax, so the two neighbouring slopes have opposite signs at four corners. If the line's intercept is kept, the sign agrees with type IV everywhere and the gap exceeds 1 pp only at Cmin and RCmax. One slope over three lengths therefore does not give a 3 mm margin. Type IV is itself a 3 mm wire, so its own error is the figure to report.

## Case 2: SPEF check on type III

Both SPEF files describe type III at (1.20, 0.60), with five `*D_NET` (s1 to s4 and ring_out) of five pi sections each.

| SPEF | Width (um) | R per wire (ohm) | C per wire (fF) |
|---|---|---|---|
| type3_w028.spef | 0.28 | 267.9 | 106.02 |
| type3_w014.spef | 0.14 | 535.7 | 101.69 |

`ring_out` is loaded with the B pin's `rise_capacitance` (0.009272 pF) and `fall_capacitance` (0.008388 pF) from the tt Liberty. The rising and falling input transitions at `ring_in` take the rising and falling slews at `ring_out` and settled within 0.01 ps in two passes. The rise traversal is `ring_in` rising to `ring_out` falling.

| SPEF | Slew rise (ps) | Slew fall (ps) | Rise traversal (ps) | Fall traversal (ps) | Ring path (ps) | Against ngspice half-period |
|---|---|---|---|---|---|---|
| type3_w028.spef | 314.07 | 179.59 | 1393.01 | 1422.23 | 1407.62 | -4.77% |
| type3_w014.spef | 308.13 | 183.64 | 1395.45 | 1429.28 | 1412.37 | -4.45% |

The ngspice half-period of type III at (1.20, 0.60) with the 0.28 um values is 1478.2 ps. OpenSTA printed no warning and no error for either file.

The case holds. The 0.14 um values move the ring path by +0.34%, and both files are well inside a 10% bound. The wrong wire is also what type II is at (1.20, 0.60), and its ngspice half-period (1489.95 ps) is only 0.79% above type III's. Doubling R at 1000 um is nearly cancelled by the 4% lower C, so no ring-period comparison on type III can catch this mistake, whether in OpenSTA or in ngspice. It must be caught on the written R and C values themselves.
