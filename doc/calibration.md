# Calibration

`wirco calibrate --measured FILE` turns the median periods of the four oscillator types into one point (R_si, C_si). It runs the corner sweep first, so the fits always come from this run's own periods (a warm cache makes that a look-up), and then projects the measured periods onto the four fitted surfaces.

## Projection

The point minimises the sum over the four types of ((D_t(R, C) - D_si,t) / D_si,t) squared. The residual is relative so that type IV's longer period does not outweigh the others.

The solver is Gauss-Newton on Eigen's column-pivoting QR, bounded to scale factors from 0.2 to 5 on both axes. It is started from every corner of the spec (nominal among them) and keeps the start with the least cost, the first one on a tie. In each iteration a variable that sits on a bound is held there when its gradient points out of the box, or when the step over the free variables would still push it out. The step is then solved over the free variables and shortened by halving along the projected path until the cost falls. Convergence is judged on the projected gradient: every free term must be within 1e-13 plus 1e-10 times |J| |r|, where the second part covers rounding when the residuals are large. A start that has not converged within 100 iterations fails the command.

Near the minimum the decrease of a step can fall below the rounding of the cost itself, which each residual's own rounding sets. A step whose cost rises by less than 64 eps (|r|_1 + cost) is therefore accepted, and the gradient test decides. Without that allowance the nominal-device CSV of the outside point stopped at a projected gradient of 1.15e-13 with the message "found no lower cost" (`Projection.ConvergesWithSmallResidualsLeft` repeats that case).

## Measured CSV

```
# comment lines, only before the header
type,device_corner,median_period_ps,samples
I,tt,622.4317,100
```

The header names the unit (`median_period_ps` or `median_period_ns`), and `_ns` values are converted to ps. Every row is at device corner `tt`, each type appears once, periods are finite and above zero, and `samples` is a positive whole number. Every other line is an error that names its line. The comment lines are echoed in `calibration.md`.

## Result and flags

Every calibration removes `calibration.json`, `calibration.md` and the `histograms` folder from its output folder (`--out`, default `build/wirco`) before it reads its input, and writes both files again once the projection has converged. The JSON holds `r_si` and `c_si` (x nominal), `measured_sha256` (of the bytes that were parsed), the residual of every type, the iterations, the Jacobian's condition number, the active bounds, every start's result, `flags` and `spread` (below).

| Flag | Raised when |
|---|---|
| `bound` | R_si or C_si sits on 0.2 or 5 |
| `residual` | a type's surface misses its D_si by more than 2 % |
| `range` | a D_si lies outside 0.5 times the type's shortest to 2 times its longest corner period |

The tests are written as "not inside the limit", so a value that is not finite raises the flag. With any flag raised the command still writes both files, names every flagged row with its line and column (and so its unit), and exits 1, and it writes no model (D9). The committed outside CSV relabelled `median_period_ns` raises all three kinds (10 flags) and ends on the upper corner (5, 5). `CalibrateCommand.NsHeaderOverPicosecondValuesRaisesTheRangeFlag` holds its four range flags and its exit status.

## Written models

With no flag raised, `calibrate` writes the models of the calibrated point into its output folder. Before it reads its input it removes `layer_rc.tcl` and the `spef` and `sta` folders, so a flagged run, or one that ends in an error, leaves no model of an earlier run behind. Every value is the tech LEF reader's per-um value times (R_si, C_si).

| File | Read by | Content |
|---|---|---|
| `layer_rc.tcl` | OpenROAD | `set_layer_rc` for li1 and met1 to met5 at each layer's minimum width, in kohm/um and pF/um, at 17 significant digits |
| `spef/rosc_typeN.spef` | OpenSTA `read_spef` | IEEE 1481 SPEF in OHM and FF, one `*D_NET` per stage wire with the five pi sections that the engine simulates, at the wire's own width |
| `sta/rosc_typeN.v` | OpenSTA `read_verilog` | the oscillator cut at the NAND's B pin, with ports `en`, `ring_in` and `ring_out` and the kit cell names |

`set_layer_rc` holds one value a layer, so the layer RC file carries minimum-width values, and every layer takes the factors of the one point measured on met1 (D11). Its first comment says so, and that a Liberty in kohm and pF must be read before the file is sourced, because OpenROAD takes the values in the units of the first Liberty (D3).

The cut puts the NAND's B pin on port `ring_in` and lets the last stage wire run from the fifth stage's output to port `ring_out`, so the SPEF's last net is `ring_out` and its other nets take the names of their drivers' nodes in the case netlist (`y1` to `y4`) (D10). The enable is the first port of the case netlist's subcircuit and the supplies are the last two, as the engine's deck connects them. Each net's `*CAP` holds C/10 at both ends and C/5 at the four inner nodes, and its `*RES` five sections of R/5, so a type III wire at (1.20, 0.60) totals 267.86 ohm and 106.02 fF.

## Read-back benches

Two benches of the sign-off read the main job's models back with the tools that consume them. Each works in its own `SIGNOFF_DIR` and never writes under the output folder, and each fails, with no figure, on a missing file, a flagged `calibration.json`, a tool that is not on PATH, a tool's warning or error, or a line of the tool's output that it cannot parse.

| Bench | Row | Figure |
|---|---|---|
| `wirco layer-rc-check` | `layer_rc_openroad` | `worst_pct`: OpenROAD reads the tech LEF and the tt Liberty, sources `layer_rc.tcl` (`sta/layer_rc_written.tcl`) and prints each routing layer's R and C at full precision. The figure is the worst layer and quantity of abs(OpenROAD / (LEF reader x scale) - 1), in percent. The file itself must hold one `set_layer_rc` line for each routing layer, because a layer left out keeps its LEF value in OpenROAD |
| `wirco spef-check` | `spef_nets` | `worst_pct`: OpenSTA reads the tt Liberty, each type's cut Verilog and its SPEF (`sta/spef_nets.tcl`) and reports every net at ten digits. Each stage wire's total C is OpenSTA's wire capacitance, and its total R the sum of its `*RES`, which must run as one chain from the driver to the far end, with the header's units applied. Both are held to length x the LEF reader's per-um value at the wire's own width x (R_si, C_si), and the `*D_NET` total, which OpenSTA does not read, to the sum of the net's `*CAP`. The figure is the worst of the three over every net of every type, in percent |

`report_net` prints two digits unless told otherwise, which reads type I's 0.010159 pF as 0.01 pF, so the bench asks for ten. OpenSTA keeps capacitance in single precision, and its wire capacitances differ from the SPEF's by up to about 1e-7.

In `.ci/run` on a clean clone of commit 002f46e, pinned to 2 cores (2026-12-20, 10:19 to 10:37 UTC), the main job calibrated the Monte Carlo stand-in medians at the outside point to C_si 1.198844 and R_si 0.607070 x nominal and wrote the models, and the sign-off read them back:

| Row | Figure | Worst |
|---|---|---|
| `layer_rc_openroad` | 0.000000 % | li1 R, the first layer at the rounding of a double. OpenROAD gave met1 5.42027200e-04 kohm/um and 1.01593623e-04 pF/um, as written |
| `spef_nets` | 0.000013 % | net `y1` of type II, C. OpenSTA read 101.593636 fF against 101.593623 fF |

The bench now prints the worst error at three significant digits, and on the same point's models on the 8-core host it printed li1 R 2.220e-14 %. The main job's met1 line was `set_layer_rc -layer met1 -resistance 0.00054202719953378646 -capacitance 0.00010159362328250695`. A hand check from the LEF's met1 at 0.14 um (RPERSQ 0.125, CPERSQDIST 25.7784e-6 pF/um2, EDGECAPACITANCE 40.567e-6 pF/um): 0.125 / 0.14 x 0.607070 = 0.542027 ohm/um, and (25.7784e-6 x 0.14 + 2 x 40.567e-6) x 1.198844 = 1.01594e-4 pF/um. Each type IV net totals 1626.08 ohm and 304.781 fF, against 0.892857 x 3000 x 0.607070 = 1626.08 ohm and 0.084743 x 3000 x 1.198844 = 304.78 fF by hand.

## Spread

`--samples FILE --point NAME` adds the spread of (R_si, C_si) to the result. FILE holds the Monte Carlo samples that the measured CSV was made from, and NAME is the point whose medians it holds. Either option alone is an error. Before the sweep, every measured period must equal the median of its type over the samples at that point within 0.1 ppm, or the command fails naming the type and both values, because a samples file of another measurement must never lend it a spread. The measured CSV is written with four decimals, which is at most 0.085 ppm of type I's 592 ps at the inside point, so a period below 500 ps would need a wider match.

```
# comment lines, only before the header
sample,seed,type,point,period_ps,step_ps
0,1000,I,outside,624.025013,2.94699
```

The header must be exactly this. `sample` is a whole number from 0, `seed` is 1000 plus the sample, `type` is I to IV, `point` is not empty, and `period_ps` and `step_ps` are finite and above zero. A (sample, type, point) may appear once, and every sample at a point must carry all four types. Every error names the line.

The spread is a bootstrap over whole samples. Each of 1000 resamples (seed 1) draws n samples with replacement, n being the count at the point, and keeps the four types of a drawn sample together. It takes every type's median of the drawn samples and projects those from the corner starts, as the calibration does, keeping the least cost. The standard deviation of R_si and C_si over the resamples (n - 1 divisor) is given in scale units and in percent of the calibrated point, with the 2.5 % and 97.5 % percentiles (linear between order statistics). A projection that fails in any resample fails the command. Without samples, `spread` is null and `spread_reason` says that none were given.

Indices are drawn from `std::mt19937_64` by rejecting the top partial block of its output and taking the remainder, and not with `std::uniform_int_distribution`, whose algorithm differs between standard libraries. Every host therefore draws the same resamples.

The bootstrap is centred on the sample median, so it shows the median's noise and not its bias against the nominal-device period (R8). `Bootstrap.SigmaOfAMedianMatchesTheNormalTheory` holds the routine to 1.2533 sigma / sqrt(n) on 100 normal quantiles with sigma 3 ps. It measured a ratio of 1.0123 there with seed 1, and the test allows 10 %, which still fails a routine that returns the variance (0.38), one off by a factor of 2, or one that scales as 1 / n.

`calib::projection_gains` gives the change of R_si and C_si in percent per 1 % of one type's period, by projecting again with that period times 1.01. With the fits of a cold sweep of the committed inputs, the nominal-device CSVs gave:

| Type | Outside R | Outside C | Inside R | Inside C |
|---|---|---|---|---|
| I | -1.989 % | +0.429 % | -1.478 % | +0.450 % |
| II | -1.350 % | +0.525 % | -0.940 % | +0.539 % |
| III | -3.471 % | +0.829 % | -2.757 % | +0.925 % |
| IV | +5.296 % | -0.366 % | +3.958 % | -0.430 % |

The main job, `make calibrate`, calibrates `tests/cases/standin/outside.csv` with `--samples tests/cases/standin/samples.csv --point outside`. Its spread (run on 2026-12-20 at 00:37 UTC) was 0.00120 on C_si (0.10 %) and 0.00332 on R_si (0.55 %), one sigma over 1000 resamples. The same command on `inside.csv` with `--point inside` gave 0.00102 on C_si (0.10 %) and 0.00373 on R_si (0.39 %).

| Point | C_si | 2.5 % to 97.5 % | R_si | 2.5 % to 97.5 % |
|---|---|---|---|---|
| outside | 1.19884 x nominal | 1.19706 to 1.20153 | 0.60707 x nominal | 0.59839 to 0.61217 |
| inside | 1.03087 x nominal | 1.02843 to 1.03254 | 0.94679 x nominal | 0.94091 to 0.95519 |

## Histograms

With `--samples FILE --point NAME` the calibration also shows how far each Monte Carlo sample lies from the simulated period at every corner. For each type and corner, the error of one sample is

error_pct = (D_corner - D_sample) / D_sample x 100

with D_corner the period simulated with nominal devices at that corner and D_sample the sample's period. It has the sign of the findings report's period error at every corner, (D at corner - D_si) / D_si, so each corner's histogram is spread around that figure. The corners are the five of the corner spec and the calibrated corner. The calibrated corner's periods come from one engine run of every type at (C_si, R_si) with nominal devices, started after the projection through the same job groups and run cache as the sweep, and not from the surfaces.

Bins are 0.25 % wide with edges at whole multiples of the width, so bin k holds the errors from k x 0.25 % up to but not including (k + 1) x 0.25 %. Each corner's bins run from its lowest occupied bin to its highest, with the empty ones between, so that its counts add up to the sample count. An error that rounding leaves less than 1e-9 % below an edge is counted on the edge. One step in the samples' sixth decimal moves type I's error by 1.7e-7 %, so no sample is moved by that allowance.

| Output | Content |
|---|---|
| `histograms/typeN.csv` | comment lines with the definition, the bin width, the samples file and the point, then `corner,c_scale,r_scale,period_ps,low_pct,high_pct,count` with one row per bin, the corners in spec order and `calibrated` last |
| `histograms/typeN.png` | one panel per corner on a shared error axis, drawn by gnuplot from the CSV with `report/histogram.gp` |
| `calibration.md` | a section Histograms with a text histogram per type, each corner's period, and one `#` per sample |

gnuplot runs as a child process for each type, at most `--jobs` at once, with its output in `histograms/gnuplot/typeN/worker.log`. The command fails, naming gnuplot and its Debian package gnuplot-nox, when gnuplot is not on PATH, when it ends with an error, or when a PNG is missing or empty. Without samples no histograms are written, and `calibration.md` says so.

The main job's command with `--jobs 3`, run cold into an empty output folder on 2026-12-20 at 04:44 UTC on the 8-core host (19.8 s), ran the calibrated corner at (C_si, R_si) = (1.19884, 0.60707) x nominal. Each period lies on its type's surface within the surface check's error at the outside point.

| Type | Calibrated corner | Surface at (R_si, C_si) | Difference | Occupied bins of the 100 samples |
|---|---|---|---|---|
| I | 622.27 ps | 622.25 ps | +0.003 % | -1.75 % to +2.25 % |
| II | 2980.25 ps | 2978.83 ps | +0.048 % | -2.25 % to +1.25 % |
| III | 2955.28 ps | 2954.80 ps | +0.016 % | -1.50 % to +2.00 % |
| IV | 9556.90 ps | 9546.57 ps | +0.108 % | -1.50 % to +1.75 % |

`CalibrateCommand.SamplesGiveTheSpreadAndTheHistograms` runs the same case and holds every type's calibrated period to its surface within 0.5 %. A run with R and C exchanged would miss type I's surface by about 18 %.

## Nominal-device recovery

`make standin-nominal` writes `tests/cases/standin/outside_nominal.csv` and `inside_nominal.csv` from one engine run per type at each hidden point, with nominal devices. They hold no device noise, so calibrating them shows the model's own error on each axis. The figures below come from `make calibrate` with `MEASURED` set to each file, run on 2026-12-19 at 23:23 UTC on the 8-core host with a warm cache.

| Point | Hidden (C, R) | Recovered C_si | Recovered R_si | C error | R error | Start | Iterations | Condition number |
|---|---|---|---|---|---|---|---|---|
| outside | (1.20, 0.60) | 1.200004 x nominal | 0.602873 x nominal | +0.0004 % | +0.479 % | Cmin | 4 | 5.88 |
| inside | (1.03, 0.95) | 1.029956 x nominal | 0.949532 x nominal | -0.0042 % | -0.049 % | nominal | 3 | 7.76 |

Every start reached the same point to 1e-12, in 3 or 4 iterations. The residuals left at the point are:

| Type | Outside | Inside |
|---|---|---|
| I | +0.008 ps (+0.0013 %) | -0.008 ps (-0.0013 %) |
| II | -0.214 ps (-0.0072 %) | +0.098 ps (+0.0036 %) |
| III | +0.137 ps (+0.0046 %) | -0.050 ps (-0.0019 %) |
| IV | +0.166 ps (+0.0017 %) | -0.093 ps (-0.0010 %) |

The R error at the outside point is the surfaces' own error. Type IV's surface is 0.116 % off at that point (the surface check), and 0.479 % is about 4.1 times that, close to 1 / 0.246, the inverse of type IV's d ln D / d ln R there. R is the weakly observed axis, and type IV carries most of it. The warm `make calibrate` took 0.6 s, of which the command itself took 0.1 s.

## Recovery bench

`wirco recovery [--standins DIR]` is the bench of the recovery rows. It reads the hidden points from `DIR/hidden_points.toml` (default `tests/cases/standin`) and calibrates `DIR/NAME.csv` for each point, in file order, into a folder of its own, `recovery/NAME` under the output folder. Each folder keeps its own cache, so the first run of each point is a cold corner sweep.

A raised flag does not stop the bench. The point in `calibration.json` is still reported, so a planted fault ends as a failing figure and not as an error (D8, D9). An input that cannot be read, or a failed run, ends the command non-zero as in `calibrate`. After every calibration the bench hashes each measured file again and reads each `calibration.json` back from disk. It fails, naming the file, when the file is missing or not valid JSON, when `c_si` or `r_si` is missing, null (how the writer records a value that is not finite) or not above zero, when the flags list is missing, and when `measured_sha256` differs from the file's hash now (R4).

| Figure | Definition |
|---|---|
| `NAME_c_pct` | abs(C_si / C_hidden - 1), in percent |
| `NAME_r_pct` | abs(R_si / R_hidden - 1), in percent |

Each point also gets a line with the hidden and recovered values, the signed errors and the kinds of flags raised. `RecoveryCommand.NominalStandinsRecoverBothPoints` runs the bench on copies of the nominal-device CSVs named `outside.csv` and `inside.csv`, and printed 0.000354 and 0.478851 for outside (C, R) and 0.004247 and 0.049301 for inside, the errors of the table above. On the committed Monte Carlo stand-ins (`wirco recovery`, run on 2026-12-20 at 00:37 UTC on the 8-core host, 11.3 s with both cold sweeps) the bench printed:

| Point | Hidden (C, R) | Recovered C_si | Recovered R_si | C figure | R figure | Flags |
|---|---|---|---|---|---|---|
| outside | (1.20, 0.60) | 1.198844 x nominal | 0.607070 x nominal | 0.096319 % | 1.178411 % | none |
| inside | (1.03, 0.95) | 1.030870 x nominal | 0.946792 x nominal | 0.084479 % | 0.337645 % | none |

The rows `recovery_outside_c`, `recovery_outside_r`, `recovery_inside_c` and `recovery_inside_r` bound each figure at 3 %. The oscillator study predicts the same four errors from the nominal-device periods and the measured median biases (doc/oscillator_study.md).

A hand check of the outside R figure: 0.607070 / 0.60 - 1 = 0.011783, or 1.1783 %, which the bench prints as 1.178411 % from the unrounded R_si.

## Planted faults

The recovery rows are what catches a wrong model, so the sign-off plants the four faults of the specification in a copy of the project and requires each to fail the row that its entry names. Each fault is a patch in `tests/faults/`, and `tests/faults/build.sh` configures a build tree of its own in the copy and remakes only the `wirco` binary. The copied `build/cmake` cannot be used, because its makefiles name the original tree by absolute path and would compile the original sources. Where ccache is installed, the build keeps its cache in `build/ccache`, keyed on paths relative to the project root, and the copy carries it along, so the fault's build compiles only the file that its patch touched and links. The stand-ins are never remade, so every fault is judged against the committed medians (D15).

Each patch was first applied to a copy of commit a018e9a and run with `tests/faults/build.sh` and `wirco recovery --jobs 2` (2026-12-20, finished at 04:40 UTC on the 8-core host, about 20 s for each cold calibration). Every run ended with a figure, none with an error. The sign-off's own fault runs printed 8.521605 %, 66.66667 %, 83.33333 % and 80.58252 % for the four named rows, in the order of the table (`.ci/run` on a clean clone of commit f4c3711, pinned to 2 cores, 2026-12-20 at 07:05 UTC). There the four faults took 152 s in all. Before the compiler ran with a fixed locale, every object missed the cache in the copies (0 hits of 105 in `ccache -s`), and the faults took 807 s on the same 2 cores. A copy of the project made by hand, with k3_negated applied and built in another locale, took 37 of its 38 objects from the cache and built in 43 s on one core.

| Fault | Outside (C_si, R_si) | Outside C, R figures | Inside (C_si, R_si) | Inside C, R figures | Flags | Named row |
|---|---|---|---|---|---|---|
| `rc_exchanged` | (0.607830, 1.198968) | 49.35 %, 99.83 % | (0.947220, 1.030955) | 8.04 %, 8.52 % | none | `recovery_inside_r` |
| `k3_negated` | (1.420584, 0.200000) | 18.38 %, 66.67 % | (1.296852, 0.200000) | 25.91 %, 78.95 % | bound, 4 residual | `recovery_outside_r` |
| `wire_cap_1000` | (0.200000, 0.200000) | 83.33 %, 66.67 % | (0.200000, 0.200000) | 80.58 %, 78.95 % | 2 bound, 4 residual, 4 range | `recovery_outside_c` |
| `dsi_type1` | (0.200000, 0.200000) | 83.33 %, 66.67 % | (0.200000, 0.200000) | 80.58 %, 78.95 % | 2 bound, 4 residual | `recovery_inside_c` |

With R and C exchanged in the alter, the surfaces are those of the mirrored corners, so the projection lands on the hidden point with its axes swapped and raises no flag at all. Only the recovery rows see it, and least at the inside point, which lies close to C = R. The k3 and wire-capacitance faults end on a bound, so each names an axis that misses whatever the bound handling does (R2). With every wire capacitor 1000 times too large, type IV's nominal period is 8.71 us, and every corner run still converged in 8 cycles because the transient is planned from the deck's own element values (D8).
