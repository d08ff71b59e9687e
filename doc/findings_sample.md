Written by `make findings-sample` from the findings.md of the main job (`make calibrate`), and not edited.

# Findings

Calibration of `tests/cases/standin/outside.csv` (SHA-256 `cd5ad110a2254cadaa8dac97eb3c9d9ece76a02b0213c01324f5183b3e182f40`) on met1. Scale factors are against the tech LEF's nominal values.

## Calibrated point

| Axis | Calibrated | Sigma |
|---|---|---|
| C_si | 1.199 x nominal | 0.00120 x nominal (0.10 %) |
| R_si | 0.607 x nominal | 0.00332 x nominal (0.55 %) |

The sigma is the bootstrap spread over the 100 samples at point outside in `tests/cases/standin/samples.csv` (1000 resamples).

| Type | D_si (measured median) | Surface at (C_si, R_si) | Residual | Residual |
|---|---|---|---|---|
| I | 622.7 ps | 622.3 ps | -0.5 ps | -0.08 % |
| II | 2980.8 ps | 2978.8 ps | -2.0 ps | -0.07 % |
| III | 2952.2 ps | 2954.8 ps | 2.6 ps | 0.09 % |
| IV | 9545.4 ps | 9546.6 ps | 1.1 ps | 0.01 % |

## Nearest corner

| Corner | C | R | Distance from (C_si, R_si) |
|---|---|---|---|
| nominal | 1.000 x nominal | 1.000 x nominal | 0.4404 x nominal |
| Cmax (nearest) | 1.170 x nominal | 0.780 x nominal | 0.1753 x nominal |
| Cmin | 0.830 x nominal | 1.220 x nominal | 0.7154 x nominal |
| RCmax | 0.920 x nominal | 1.250 x nominal | 0.7008 x nominal |
| RCmin | 1.080 x nominal | 0.750 x nominal | 0.1859 x nominal |

Distances are Euclidean in (C, R) scale space. Corners within 1e-09 x nominal of the least distance are named together.

## Inside or outside the corners

The corners span a hull with vertices Cmin, RCmin, Cmax and RCmax (counter-clockwise in (C, R)). The point lies **outside**, 0.1732 x nominal from the hull's boundary, nearest to the edge from RCmin to Cmax.
A point within 0.0010 x nominal of the boundary, on either side, reads on the boundary.

## Period error at every corner

Each error is (D at corner - D_si) / D_si, with D at corner from the corner sweep with nominal devices and D_si the measured median. A max corner serves setup checks and is optimistic where its error is negative. A min corner serves hold checks and is optimistic where its error is positive. Nominal has no role.

| Corner | Role | Type I | Type II | Type III | Type IV |
|---|---|---|---|---|---|
| nominal | none | -5.82 % | -9.17 % | -11.71 % | -2.10 % |
| Cmax | max | -0.72 % (optimistic) | +0.41 % | -0.73 % (optimistic) | +4.63 % |
| Cmin | min | -10.96 % | -19.48 % | -23.06 % | -11.14 % |
| RCmax | max | -8.02 % (optimistic) | -12.11 % (optimistic) | -16.11 % (optimistic) | -1.32 % (optimistic) |
| RCmin | min | -3.65 % | -6.58 % | -7.49 % | -4.05 % |

## Long-wire margin

The margin of a 3000 um wire at each corner is type IV's own signed period error. It is optimistic where it is negative at a max corner or positive at a min corner. The slopes are taken only between neighbouring lengths at the same width, over the difference of the two lengths, because one line through every length gives the wrong sign for the longest wire.

| Corner | Role | Margin (3000 um, type IV) | Sign | Slope I to II (100 um to 1000 um) | Slope II to IV (1000 um to 3000 um) |
|---|---|---|---|---|---|
| nominal | none | -2.10 % | no role | -3.72 %/mm | +3.54 %/mm |
| Cmax | max | +4.63 % | safe | +1.26 %/mm | +2.11 %/mm |
| Cmin | min | -11.14 % | safe | -9.46 %/mm | +4.17 %/mm |
| RCmax | max | -1.32 % | optimistic | -4.54 %/mm | +5.39 %/mm |
| RCmin | min | -4.05 % | safe | -3.26 %/mm | +1.26 %/mm |

## Most optimistic errors

| Role | Corner | Type | Error |
|---|---|---|---|
| max (setup) | RCmax | III | -16.11 % |
| min (hold) | none optimistic | | |

## Scribe-line pair

No scribe-line pair was given (`--scribe-c C --scribe-r R`).

## Fit table

D = k1 R + k2 C + k3 R C + k4, with R and C as scale factors against nominal.

| Type | k1 | k2 | k3 | k4 | Condition number |
|---|---|---|---|---|---|
| I | 6.2 ps | 196.7 ps | 3.4 ps | 380.2 ps | 296.3 |
| II | 97.7 ps | 1956.5 ps | 292.6 ps | 361.0 ps | 296.3 |
| III | 43.1 ps | 2038.6 ps | 147.8 ps | 377.1 ps | 296.3 |
| IV | 344.1 ps | 5746.4 ps | 2966.9 ps | 289.4 ps | 296.3 |

| Type | Corner | Simulated | Fitted | Residual | Residual |
|---|---|---|---|---|---|
| I | nominal | 586.5 ps | 586.5 ps | 0.0 ps | 0.00 % |
| I | Cmax | 618.3 ps | 618.3 ps | 0.0 ps | 0.00 % |
| I | Cmin | 554.5 ps | 554.5 ps | 0.0 ps | 0.00 % |
| I | RCmax | 572.8 ps | 572.8 ps | 0.0 ps | 0.00 % |
| I | RCmin | 600.0 ps | 600.0 ps | 0.0 ps | 0.00 % |
| II | nominal | 2707.5 ps | 2707.8 ps | 0.4 ps | 0.01 % |
| II | Cmax | 2993.2 ps | 2993.4 ps | 0.2 ps | 0.01 % |
| II | Cmin | 2400.2 ps | 2400.4 ps | 0.2 ps | 0.01 % |
| II | RCmax | 2620.0 ps | 2619.6 ps | -0.4 ps | -0.02 % |
| II | RCmin | 2784.7 ps | 2784.3 ps | -0.4 ps | -0.01 % |
| III | nominal | 2606.5 ps | 2606.6 ps | 0.1 ps | 0.01 % |
| III | Cmax | 2930.7 ps | 2930.8 ps | 0.1 ps | 0.00 % |
| III | Cmin | 2271.3 ps | 2271.4 ps | 0.1 ps | 0.00 % |
| III | RCmax | 2476.6 ps | 2476.5 ps | -0.1 ps | -0.01 % |
| III | RCmin | 2731.0 ps | 2730.8 ps | -0.1 ps | -0.01 % |
| IV | nominal | 9345.2 ps | 9346.8 ps | 1.6 ps | 0.02 % |
| IV | Cmax | 9987.7 ps | 9988.7 ps | 0.9 ps | 0.01 % |
| IV | Cmin | 8482.1 ps | 8483.0 ps | 0.9 ps | 0.01 % |
| IV | RCmax | 9419.9 ps | 9418.1 ps | -1.7 ps | -0.02 % |
| IV | RCmin | 9158.5 ps | 9156.8 ps | -1.7 ps | -0.02 % |

## Layer RC

The SPEF of each oscillator carries its met1 wire at its own width, scaled by R_si and C_si. `layer_rc.tcl` carries one value per layer, at the layer's minimum width, so a wider wire routed by a flow that sources it is given the minimum-width value.

| Written to | Width | Types | R | C |
|---|---|---|---|---|
| SPEF | 0.14 um | I, II and IV | 0.5420 ohm/um | 0.10159 fF/um |
| SPEF | 0.28 um | III | 0.2710 ohm/um | 0.10592 fF/um |
| `layer_rc.tcl` (`set_layer_rc -layer met1`) | 0.14 um | every wire | 5.4203e-04 kohm/um | 1.0159e-04 pF/um |

## Verdict

The nearest corner is Cmax, 0.1753 x nominal from (C_si, R_si). The point lies outside the span of the corners, 0.1732 x nominal beyond the edge from RCmin to Cmax. Of the max corners, RCmax is the most optimistic for setup checks, because it puts type III's period 16.11 % below silicon's. No min corner puts any type's period above silicon's, so none is optimistic for hold checks.
