# Findings report

Every `wirco calibrate` writes `findings.md` and `findings.json` beside `calibration.json`. The report answers three questions of a designer: which corner is closest to silicon, whether silicon lies outside what the corners span, and how wrong each corner is for each oscillator's wire. It is written by `src/report/findings.cpp`, which reads `calibration.json`, `corner_periods.csv` and `fits.json` back from the output folder and writes nothing else. The stage wires come from the oscillator netlists and the per-um values from the tech LEF reader. Both files are removed with `calibration.json` before a calibration reads its input, so a run that fails leaves no older report behind.

Scale factors are printed as "x nominal", and so are distances in (C, R) scale space. Every other number carries its unit.

## Items

| Item | Definition |
|---|---|
| Calibrated point | (C_si, R_si), each type's D_si, surface value and residual in ps and %, and the bootstrap sigma of each axis when samples were given |
| Nearest corner | every corner's Euclidean distance from (C_si, R_si). Corners within 1e-9 x nominal of the least distance are named together |
| Inside or outside | inside, on the boundary or outside the convex hull of the five corners, with the distance to the hull's boundary and the nearest edge (and its corner when the nearest boundary point is a vertex) |
| Period error at every corner | (D at corner - D_si) / D_si per type and corner, in %. D at corner is the sweep's period with nominal devices and D_si the measured median |
| Long-wire margin | per corner, type IV's own signed period error as the margin of a 3 mm wire, and the slopes I to II and II to IV in %/mm |
| Most optimistic errors | the largest optimistic error among the max corners and among the min corners, each with its corner and type |
| Scribe-line pair | with `--scribe-c C --scribe-r R`, the pair as given, its distance from (C_si, R_si) overall and per axis, and its nearest corner |
| Fit table | k1 to k4 per type in ps, the condition number, and the residual at every corner in ps and % |
| Layer RC | met1's per-um R and C at each oscillator width as the SPEF carries them, next to the one minimum-width value that `set_layer_rc` carries |
| Verdict | the nearest corner, the place against the hull with its distance, and the most optimistic max and min corner in plain sentences |

## Rules

- The corners' hull has the vertices Cmin, RCmin, Cmax and RCmax, and nominal lies inside it. A point within 0.001 x nominal of the boundary, on either side, reads on the boundary. A plain crossing-number test puts Cmin inside and Cmax outside their own quadrilateral (D13), and the calibrated Cmax from its own periods lies 0.00017 x nominal outside it. That figure is from `wirco calibrate --jobs 6` on the Cmax periods of the main job's sweep, run on 2026-12-21 at 05:38 UTC on cores 2 to 7 of the 8-core host with the mcon.
- Cmax and RCmax are max corners, which serve setup checks, so they are optimistic where the error is negative. Cmin and RCmin are min corners, which serve hold checks, so they are optimistic where the error is positive. Nominal has no role (R12). Any other corner name fails the report.
- The long-wire slopes are taken only between neighbouring lengths of the same width (I at 100 um, II at 1000 um, IV at 3000 um, all at 0.14 um), over the difference of the two lengths in mm. Type III's 0.28 um wire is left out. One line through all three lengths gives the wrong sign for a 3 mm wire at four of the five corners (S1).
- The scribe-line pair is given by name, so that (C, R) cannot be read as (R, C) (D14). Both options must be given together, each once, as a finite positive number. Anything else fails before the sweep, naming the option.
- A flagged calibration still writes the report. Its flags stand at the top, the point is marked "(flagged)", and the nearest corner, the hull, the margins, the optimistic errors, the scribe-line distance, the layer RC and the verdict are left out (null in the JSON), because a flagged point is not a finding.
- A missing or garbled input file fails the report, naming the file and, for the JSON files, the field.

## Sample report

`doc/findings_sample.md` is the main job's report (`make calibrate`, the Monte Carlo medians at the outside point with their samples). `make findings-sample` writes it, and CI writes it again and compares it with the committed one. The outside column below comes from `make findings-sample` right after the main job of 2026-12-21 at about 05:21 UTC on the 8-core host, on the stand-ins with the mcon (doc/standin.md).

| Finding | Outside stand-in | Inside stand-in |
|---|---|---|
| (C_si, R_si) | (1.1988, 0.6072) x nominal | (1.0308, 0.9469) x nominal |
| Nearest corner | Cmax at 0.1752 x nominal | nominal at 0.0614 x nominal |
| Hull | outside, 0.1731 x nominal beyond the edge RCmin to Cmax | inside, 0.0445 x nominal from the edge Cmax to RCmax |
| Most optimistic max corner | RCmax, type III at -16.10 % | RCmax, type III at -6.95 % |
| Most optimistic min corner | none | RCmin, type III at +2.60 % |
| Type IV margin at RCmax | -1.36 % (optimistic) | -0.18 % (optimistic) |

The inside column is `wirco calibrate --jobs 6 --measured tests/cases/standin/inside.csv --samples tests/cases/standin/samples.csv --point inside --scribe-c 1.15 --scribe-r 0.90`, run cold on 2026-12-21 at 05:32 UTC on cores 2 to 7 of the same host. There the paper's scribe-line pair lies 0.1281 x nominal from (C_si, R_si) (C +0.1192, R -0.0469 x nominal), with Cmax nearest at 0.1217 x nominal.

Hand checks on the outside report:

- Type IV at Cmax: (10009.3111 - 9567.3872) / 9567.3872 = +4.619 %, printed as +4.62 %.
- The nominal errors of types I, II and IV are -5.817 %, -9.171 % and -2.125 %, so the slopes are (-9.171 + 5.817) / 0.9 = -3.73 %/mm and (-2.125 + 9.171) / 2 = +3.52 %/mm, as printed.
- The edge from RCmin (1.08, 0.75) to Cmax (1.17, 0.78) has the direction (0.09, 0.03). The point minus RCmin is (0.118808, -0.142844), their cross product is -0.016420, and over the edge length 0.094868 that is 0.17308 x nominal outside, printed as 0.1731.
