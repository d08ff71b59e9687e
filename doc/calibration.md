# Calibration

`wirco calibrate --measured FILE` turns the median periods of the four oscillator types into one point (R_si, C_si). It runs the corner sweep first, so the fits always come from this run's own periods (a warm cache makes that a look-up), and then projects the measured periods onto the four fitted surfaces.

## Projection

The point minimises the sum over the four types of ((D_t(R, C) - D_si,t) / D_si,t) squared. The residual is relative so that type IV's longer period does not outweigh the others.

The solver is Gauss-Newton on Eigen's column-pivoting QR, bounded to scale factors from 0.2 to 5 on both axes. It is started from every corner of the spec (nominal among them) and keeps the start with the least cost, the first one on a tie. In each iteration a variable that sits on a bound is held there when its gradient points out of the box, or when the step over the free variables would still push it out. The step is then solved over the free variables and shortened by halving along the projected path until the cost falls. Convergence is judged on the projected gradient: every free term must be within 1e-13 plus 1e-10 times |J| |r|, where the second part covers rounding when the residuals are large. A start that has not converged within 100 iterations fails the command.

Near the minimum the decrease of a step can fall below the rounding of the cost itself, which each residual's own rounding sets. A step whose cost rises by less than 64 eps (|r|_1 + cost) is therefore accepted, and the gradient test decides. Without that allowance the nominal-device CSV of the outside point, as it was committed before the mcon, stopped at a projected gradient of 1.15e-13 with the message "found no lower cost" (`Projection.ConvergesWithSmallResidualsLeft` repeats that case).

## Measured CSV

```
# comment lines, only before the header
type,device_corner,median_period_ps,samples
I,tt,624.7873,100
```

The header names the unit (`median_period_ps` or `median_period_ns`), and `_ns` values are converted to ps. Every row is at device corner `tt`. The periods must be measured on tt dies at the engine's supply and temperature (1.8 V and 25 C), because the projection reads a shift of the devices, the supply or the temperature as a shift of wire R and C, and even a small one can move R_si past the 3 % bound without raising a flag. Each type appears once, periods are finite decimal numbers above zero, and `samples` is a positive whole number. A hexadecimal float such as `0x1.37p+9`, a number with blanks around it and a UTF-8 byte-order mark at the start of the file are errors. Every other line is an error that names its line. The comment lines are echoed in `calibration.md`.

The corner spec's scale factors must lie inside the projection's box (0.2 to 5), so a slip such as 11.7 for 1.17 fails naming the corner and the key.

## Result and flags

Every calibration removes `calibration.json`, `calibration.md`, `findings.md`, `findings.json`, the `histograms` folder and the written models from its output folder (`--out`, default `build/wirco`) before it reads its input, and writes both files again once the projection has converged. `wirco sweep` removes the same files before it writes new fits, whatever the types, corner spec or LEF of the calibration, so an output folder never mixes the results of two runs. The JSON holds `r_si` and `c_si` (x nominal), `measured_sha256` (of the bytes that were parsed), the residual of every type, the iterations, the Jacobian's condition number, the active bounds, every start's result, `flags`, `spread` (below) and `inputs`.

`calibration.md` begins with the flags, and a flagged value is marked where it is printed: the measured period of a range flag, the residual of a residual flag and the scale factor that sits on a bound.

## Inputs

The result records what it was computed from, in `inputs` of `calibration.json`, in the last section of `calibration.md` and of the findings report, and in the header comment of `layer_rc.tcl` and of every SPEF:

- the layer that the scale factors apply to (met1), with its nominal R and C per um from the tech LEF at each oscillator width, in ohm/um and fF/um, and the types at that width
- the via stack at each end of a stage wire (one mcon from li1, 9.30 ohm), which the scale factors leave at nominal
- the ngspice release, the device model section (`tt`), the supply (1.8 V) and the temperature (25 C) of the engine deck, the last two from the tt Liberty that the kit descriptor names
- every input file by path and SHA-256: the kit descriptor, the tt Liberty, the corner spec, the tech LEF, the device model library, every file that its `tt` section includes (the list that the run cache keys on), the engine deck, the stage estimates, the four case netlists, the two extracted kit cells, the measured CSV and the samples CSV

Project files are named relative to the project root and kit files as `$PDK_ROOT/...`, so the same inputs give the same bytes from any clone path (R14), and an edit to any file that the section includes changes its recorded hash while the library's own path and hash stay the same (R15). A file outside both is named by its absolute path. `Provenance.SameBytesFromTwoClonePathsAndAfterBadInputs` runs the main job, then a flagged run, then the main job again and then the main job from a clone of links at another path, and holds `calibration.json`, `calibration.md` and the findings report to the same bytes each time. `SectionFiles.EditedIncludeOfACopiedKitSectionChangesItsHashOnly` edits one line of a copied `parameters_fet_tt.spice` under a copy of the kit's `tt` section and finds that file's hash changed and every other one the same.

| Flag | Raised when |
|---|---|
| `bound` | R_si or C_si sits on 0.2 or 5 |
| `residual` | a type's surface misses its D_si by more than 2 % |
| `range` | a D_si lies outside 0.5 times the type's shortest to 2 times its longest corner period |

The tests are written as "not inside the limit", so a value that is not finite raises the flag. With any flag raised the command still writes both files, names every flagged row with its line and column (and so its unit), and exits 1, and it writes no model (D9). The committed outside CSV relabelled `median_period_ns` raises all three kinds (10 flags) and ends on the upper corner (5, 5). A relabelled copy gave both with `wirco calibrate --jobs 6` on 2026-12-21 at 05:37 UTC, on cores 2 to 7 of the 8-core host. `CalibrateCommand.NsHeaderOverPicosecondValuesRaisesTheRangeFlag` holds its four range flags and its exit status.

## Written models

With no flag raised, `calibrate` writes the models of the calibrated point into its output folder. Before it reads its input it removes `layer_rc.tcl` and the `spef` and `sta` folders, so a flagged run, or one that ends in an error, leaves no model of an earlier run behind. Every value is the tech LEF reader's per-um value times (R_si, C_si).

| File | Read by | Content |
|---|---|---|
| `layer_rc.tcl` | OpenROAD | `set_layer_rc` for li1 and met1 to met5 at each layer's minimum width, in kohm/um and pF/um, at 17 significant digits |
| `spef/rosc_typeN.spef` | OpenSTA `read_spef` | IEEE 1481 SPEF in OHM and FF, one `*D_NET` per stage wire with the five pi sections that the engine simulates, at the wire's own width, between the two via stacks at nominal |
| `sta/rosc_typeN.v` | OpenSTA `read_verilog` | the oscillator cut at the NAND's B pin, with ports `en`, `ring_in` and `ring_out` and the kit cell names |

`set_layer_rc` holds one value a layer, so the layer RC file carries minimum-width values, and every layer takes the factors of the one point measured on met1 (D11). Its first comment says so, and that a Liberty in kohm and pF must be read before the file is sourced, because OpenROAD takes the values in the units of the first Liberty (D3).

The cut puts the NAND's B pin on port `ring_in` and lets the last stage wire run from the fifth stage's output to port `ring_out`, so the SPEF's last net is `ring_out` and its other nets take the names of their drivers' nodes in the case netlist (`y1` to `y4`) (D10). The enable is the first port of the case netlist's subcircuit and the supplies are the last two, as the engine's deck connects them. Each net's `*CAP` holds C/10 at both ends of the wire and C/5 at the four inner nodes, and its `*RES` an mcon of 9.30 ohm from the driver's pin to the wire, five sections of R/5 and an mcon from the wire to the load's pin, so a type III wire at (1.20, 0.60) totals 267.86 ohm plus 18.60 ohm of mcon and 106.02 fF. No capacitance sits on a pin, because both stacks lie between the pins and the wire.

## Read-back benches

Two benches of the sign-off read the main job's models back with the tools that consume them. Each works in its own `SIGNOFF_DIR` and never writes under the output folder, and each fails, with no figure, on a missing or damaged file (see Inputs of the read-back benches below), a flagged `calibration.json`, a tool that is not on PATH, a tool's warning or error, or a line of the tool's output that it cannot parse.

| Bench | Row | Figure |
|---|---|---|
| `wirco layer-rc-check` | `layer_rc_openroad` | `worst_pct`: OpenROAD reads the tech LEF and the tt Liberty, sources `layer_rc.tcl` (`sta/layer_rc_written.tcl`) and prints each routing layer's R and C at full precision. The figure is the worst layer and quantity of abs(OpenROAD / (LEF reader x scale) - 1), in percent. The file itself must hold one `set_layer_rc` line for each routing layer, because a layer left out keeps its LEF value in OpenROAD |
| `wirco spef-check` | `spef_nets` | `worst_pct`: OpenSTA reads the tt Liberty, each type's cut Verilog and its SPEF (`sta/spef_nets.tcl`) and reports every net at ten digits. Each stage wire's total C is OpenSTA's wire capacitance, and its total R the sum of its `*RES`, which must run as one chain from the driver to the far end, with the header's units applied. The C is held to length x the LEF reader's per-um value at the wire's own width x C_si, the R to length x the per-um value x R_si plus both via stacks at the LEF's cut resistance (two mcon of 9.30 ohm on met1), and the `*D_NET` total, which OpenSTA does not read, to the sum of the net's `*CAP`. The figure is the worst of the three over every net of every type, in percent |

`report_net` prints two digits unless told otherwise, which reads type I's 0.010159 pF as 0.01 pF, so the bench asks for ten. OpenSTA keeps capacitance in single precision, and its wire capacitances differ from the SPEF's by up to about 1e-7. Where its two values of one wire differ in the last digits, `report_net` prints them as a range (type IV's net `y1` at C_si 1.198808 gave 0.3047717512-0.3047717810 pF in the sign-off below). The bench reads both ends, fails on a range whose ends are out of order, and judges each net at the end that lies farther from the expected value.

The main job (`make calibrate JOBS=8` on the 8-core host on 2026-12-21 at about 05:21 UTC, with the mcon) calibrated the Monte Carlo stand-in medians at the outside point to C_si 1.198808 and R_si 0.607156 x nominal and wrote the models. `signoff run signoff/wirco.toml` read them back on the same host from 05:25 to 05:29 UTC:

| Row | Figure | Worst |
|---|---|---|
| `layer_rc_openroad` | 0.000000 % | met1 C at 2.220e-14 %, the rounding of a double. OpenROAD gave met1 5.42103723e-04 kohm/um and 1.01590597e-04 pF/um, as written |
| `spef_nets` | 0.000013 % | net `y1` of type IV, C at 1.317e-05 %. It read 304.771751 fF against 304.771791 fF |

The main job's met1 line was `set_layer_rc -layer met1 -resistance 0.00054210372319852488 -capacitance 0.0001015905971118567`. A hand check from the LEF's met1 at 0.14 um (RPERSQ 0.125, CPERSQDIST 25.7784e-6 pF/um2, EDGECAPACITANCE 40.567e-6 pF/um) gives the same values:

- R is 0.125 / 0.14 x 0.607156 = 0.542104 ohm/um.
- C is (25.7784e-6 x 0.14 + 2 x 40.567e-6) x 1.198808 = 1.01591e-4 pF/um.

Type IV's net `y1` totals 1644.911169 ohm in its `*RES` and 304.771751 fF in OpenSTA. By hand, the wire gives 0.892857 x 3000 x 0.607156 = 1626.31 ohm, and the two mcon add 2 x 9.30 = 18.60 ohm, so the net should total 1644.91 ohm. The mcon add no capacitance, and C is 0.084743 x 3000 x 1.198808 = 304.77 fF.

## Direct runs and the OpenSTA ring path

Two more benches hold the written models to the transistors. Both read the main job's `calibration.json`, work in their own `SIGNOFF_DIR`, run ngspice there with one thread a run, and fail with no figure on a missing or flagged input, a tool that is not on PATH or a tool's warning or error.

The `direct` bench (`wirco direct-check`) plays the layer RC back. OpenROAD reads the tech LEF and the tt Liberty, sources `layer_rc.tcl` and prints every routing layer's R and C at full precision (`sta/layer_rc_written.tcl`), because `report_layer_rc` prints three digits (D3). Every minimum-width stage wire takes the R and C that OpenROAD then holds for its layer. Type III's 0.28 um wire takes the LEF reader's 0.28 um values times (R_si, C_si) instead, because `set_layer_rc` holds minimum-width values only, and the bench says so on that type's line (D11). Each type is written as a plain batch deck (`decks/direct.sp`) with the extracted cells, `.lib` section `tt`, `.temp 25`, the five pi sections of every wire with their values written in and no `alter`. Its `.spiceinit` holds the engine session's settings. The step follows the engine's rule for the deck's own element values, ten rising crossings are measured by `.meas`, and the engine's meter picks the window from them (three start-up cycles, five that agree within 50 ppm). The figure is abs(D_direct / D_si - 1) in percent, with D_si the type's median in the measured CSV that `calibration.json` names, whose SHA-256 must still match.

The `sta` bench (`wirco sta-check`) runs the engine at (C_si, R_si) with nominal devices in its own folder, where the main job's run cache answers every run, and takes half of each type's period as the reference. OpenSTA then reads the tt Liberty, the type's cut Verilog and its SPEF (`sta/sta_ring.tcl`). The Tcl names `dmp_ceff_elmore`, holds the enable at 1 with `set_case_analysis`, and loads `ring_out` with the rise and fall capacitance of the NAND's B pin as the bench reads them from the Liberty. The rising and falling slews at `ring_in` start at zero and are set to those found at `ring_out` until neither moves by 0.01 ps or more, in at most 20 passes, else the bench fails. The ring path is the mean of the rising and falling traversals from `ring_in` to `ring_out`, and the figure is abs(ring path / half-period - 1) in percent. For every stage arc and edge the bench prints the input slew and the effective load of OpenSTA's `report_dcalc` beside the first and last index of the arc's Liberty tables, and names any lookup that lies outside them as extrapolated.

A type whose ring path misses its `sta_typeN` row is left out of the written SPEF and Verilog by a row `spef-typeN` in `signoff/omitted_types`, which `calibrate`, the `spef` bench and the `sta` bench all read. The `sta` bench then times it from a SPEF and Verilog that it writes into its own folder, and prints its figure. A direct row is never left out. The list is empty.

The two benches printed the figures below on the main job's models in `signoff run signoff/wirco.toml` on the 8-core host on 2026-12-21 from 05:25 to 05:29 UTC, with the mcon in every deck and SPEF.

| Type | Direct period | D_si | `direct_typeN` | Half-period | Rising traversal | Falling traversal | Ring path | `sta_typeN` |
|---|---|---|---|---|---|---|---|---|
| I | 624.309 ps | 624.787 ps | 0.077 % | 312.154 ps | 298.198 ps | 310.125 ps | 304.162 ps | 2.561 % |
| II | 2987.963 ps | 2988.544 ps | 0.019 % | 1493.982 ps | 1398.227 ps | 1432.798 ps | 1415.513 ps | 5.252 % |
| III | 2962.915 ps | 2959.824 ps | 0.104 % | 1481.458 ps | 1395.074 ps | 1424.839 ps | 1409.956 ps | 4.826 % |
| IV | 9578.657 ps | 9567.387 ps | 0.118 % | 4789.328 ps | 4399.141 ps | 4548.806 ps | 4473.974 ps | 6.585 % |

Every ring path lies below the half-period, as in review. The settled `ring_in` slews were 59.313 ps rising and 29.913 ps falling for type I, 308.615 and 184.876 ps for type II, 314.241 and 180.415 ps for type III, and 968.164 and 701.678 ps for type IV, after 2, 2, 2 and 4 passes. The load at `ring_out` is 9.272 fF rising and 8.388 fF falling. All 80 lookups lay inside their tables (slew 10 to 1500 ps, load 0.5 to 530.1 fF for nand2_4 and 0.5 to 563.059 fF for inv_4), so no arc was extrapolated. The nearest to an end were type IV's x2 rising input slew of 1014.287 ps and type I's falling `ring_in` slew of 29.913 ps.

Each direct period equals twice the `sta` bench's half-period, the engine's run at the same point, within 0.001 %, since only the source of the wire values differs. `DirectCheck.TypeOneAgainstAHandWrittenDeck` runs the bench on a hand-written calibration at (1.20, 0.60) with a hand-written met1 line, and a second deck written by hand from the LEF's met1 terms with both mcon written in (`tests/cases/direct/type1_hand.sp`), at the same step and over the same five periods, must agree within 0.01 %. `EngineVias.TypeOneAgainstAHandWrittenDeck` holds the engine to the same hand deck within 0.01 %. In the full ctest run on the build of commit 1fcbe62 (`ctest -j6`, 2026-12-21 from 05:32 to 05:35 UTC, pinned to cores 2 to 7 of the 8-core host), the first printed "direct bench 624.4740 ps, hand-written deck 624.4740 ps, +0.00000 %" and the second "engine 624.4740 ps, hand-written deck 624.4740 ps, -0.00000 %".

`StaRingPath.FixedSlewsOfTypeOneHoldToTheCommittedRun` times type I's SPEF at (1.20, 0.60) with `ring_in` slews fixed at 59.28 ps and 29.88 ps and holds both traversals within 0.1 % to a committed run (`tests/cases/sta/type1_fixed_slews.txt`, 298.261 ps and 310.186 ps with the mcon). The review's 297.46 ps and 309.37 ps were timed on wires without the mcon. `StaRingPath.FixedSlewsOfTypeOneWithoutMconHoldToTheReview` therefore builds the same ring without them, holds it to the review's figures within 0.1 %, and requires the ring with the mcon to be slower on both edges. `StaRingPath.CrossedSlewsMoveTheRingPath` applies `tests/sta/crossed_slews.patch`, a deliberate test bug that gives each edge at `ring_in` the other edge's slew, to a copy of the Tcl, and requires the ring path to move by more than 0.1 % (R10). In a run before the mcon it moved type I's settled ring path from 303.41 ps to 305.62 ps (+0.73 %). It passed again in the ctest run above, which prints no ring path, so there is no figure with the mcon.

## Inputs of the read-back benches

The four benches check what they read before any tool runs, so that no row can pass on a model that the bench did not really read. A damaged input stops the bench with exit status 1 and no figure, and the message names the file, the line where there is one, and the net, cell, layer or field.

- `calibration.json` is read by one reader for every bench, which names the file and the field. A value out of the range of a double (`"c_si": 1e999`) names its field, although the JSON library stops on it before any field is read.
- The bench's `--work` folder is made first, and a folder that cannot be made is named before any script runs.
- `layer_rc.tcl` is read by one reader in the `layer_rc` and `direct` benches (`tech::read_layer_rc_file`). Every line must be a comment or `set_layer_rc -layer NAME -resistance VALUE -capacitance VALUE` with finite positive numbers, and every routing layer of the tech LEF must have exactly one line. A layer left out would keep the LEF's value in OpenROAD, and the `direct` bench would play it back as if the file had given it.
- Each SPEF is read by one reader in the `spef` and `sta` benches (`readback::read_ring_spef`). Its `*DESIGN` must name the type's cut module, it must hold a `*D_NET` for exactly the ring's stage nets, and a coupling capacitance is refused. The `sta` bench also reads OpenSTA's `report_parasitic_annotation`, in which only the drivers of `en` and `ring_in` may be unannotated.
- Each cut Verilog is read by one reader in both OpenSTA benches (`readback::parse_cut_verilog`) and held to the cut of the oscillator netlist: the module name, ports `en` and `ring_in` as inputs and `ring_out` as output, one wire for each inner stage net, and each instance with its cell and its pin connections. The `sta` bench reads the Liberty tables of the cell that OpenSTA's `report_dcalc` names, and fails when that cell is not the ring's.
- A unit line that disagrees with the values is named. In the `spef` bench, a net whose R or C is more than twice or less than half its expected value names the SPEF's `*R_UNIT` or `*C_UNIT` line (`*C_UNIT 1 PF` over values in fF reads 1000 times the expected C). In the `sta` bench, a ring path more than twice or less than half the engine's half-period names both unit lines. Inside a factor of 2 the figures judge the models as before.

The Tcl scripts print a step line (`while reading SPEF PATH`, `while linking rosc_type1`, `while sourcing layer RC PATH`) before each step. When OpenSTA or OpenROAD fails, the bench names the step before the tool's first `Error` line and quotes that line with its number in the worker's log, and a warning or error that the report readers meet is named with its step too. A direct run that ends without converging, or without its periods, names its type, its layer and the R and C that it played back, and ngspice's `Timestep too small` line counts as an error line to quote.

The `DamagedModels` tests run the benches on copies of one good output, which the ctest fixture `written_models` calibrates from the nominal stand-in at the outside point, each copy with one damage. The good output itself must pass all four benches. That fixture takes its corners from the cache of the ctest fixture `main_job`, which runs the main job once in `build/cmake/fixtures/main_job`. The command tests that only read the main job's outputs read that folder, and those that calibrate inputs of their own read its cache with `--read-cache`. The tests of the engine, the workers and the stand-in decks run cold.

## Spread

`--samples FILE --point NAME` adds the spread of (R_si, C_si) to the result. FILE holds the Monte Carlo samples that the measured CSV was made from, and NAME is the point whose medians it holds. Either option alone is an error. Before the sweep, every measured period must equal the median of its type over the samples at that point within 0.1 ppm, or the command fails naming the type and both values, because a samples file of another measurement must never lend it a spread. The `samples` column of each row must then equal the number of that type's samples at the point, or the command fails naming the line, the column's value and the count. The measured CSV is written with four decimals, which is at most 0.084 ppm of type I's 595 ps at the inside point, so a period below 500 ps would need a wider match.

```
# comment lines, only before the header
sample,seed,type,point,period_ps,step_ps,group
0,1000,I,outside,626.064680,2.86162,1
```

The header must be exactly this. `sample` is a whole number from 0, `seed` is 1000 plus the sample, `type` is I to IV, `point` is not empty, `period_ps` and `step_ps` are finite and above zero, and `group` is a whole number from 1. `step_ps` is the step of the `tran` that ran, and the rows of one group of one sample must give the same step (doc/standin.md). A (sample, type, point) may appear once, and every sample at a point must carry all four types. Every error names the line.

The spread is a bootstrap over whole samples. Each of 1000 resamples (seed 1) draws n samples with replacement, n being the count at the point, and keeps the four types of a drawn sample together. It takes every type's median of the drawn samples and projects those from the corner starts, as the calibration does, keeping the least cost. The standard deviation of R_si and C_si over the resamples (n - 1 divisor) is given in scale units and in percent of the calibrated point, with the 2.5 % and 97.5 % percentiles (linear between order statistics). A projection that fails in any resample fails the command. Without samples, `spread` is null and `spread_reason` says that none were given.

Indices are drawn from `std::mt19937_64` by rejecting the top partial block of its output and taking the remainder, and not with `std::uniform_int_distribution`, whose algorithm differs between standard libraries. Every host therefore draws the same resamples.

The bootstrap is centred on the sample median, so it shows the median's noise and not its bias against the nominal-device period (R8). `Bootstrap.SigmaOfAMedianMatchesTheNormalTheory` holds the routine to 1.2533 sigma / sqrt(n) on 100 normal quantiles with sigma 3 ps. It measured a ratio of 1.0123 there with seed 1, and the test allows 10 %, which still fails a routine that returns the variance (0.38), one off by a factor of 2, or one that scales as 1 / n.

`calib::projection_gains` gives the change of R_si and C_si in percent per 1 % of one type's period, by projecting again with that period times 1.01. The table below is from the fits of a cold sweep of the committed inputs and the nominal-device CSVs, both before the mcon. No command prints these gains at the nominal-device CSVs, so the table was not made again. The oscillator study prints the gains with the mcon, taken at its deterministic point instead (doc/oscillator_study.md, Gains of the projection).

| Type | Outside R | Outside C | Inside R | Inside C |
|---|---|---|---|---|
| I | -1.989 % | +0.429 % | -1.478 % | +0.450 % |
| II | -1.350 % | +0.525 % | -0.940 % | +0.539 % |
| III | -3.471 % | +0.829 % | -2.757 % | +0.925 % |
| IV | +5.296 % | -0.366 % | +3.958 % | -0.430 % |

The main job, `make calibrate`, calibrates `tests/cases/standin/outside.csv` with `--samples tests/cases/standin/samples.csv --point outside`. Its spread (`make calibrate JOBS=8` on the 8-core host on 2026-12-21 at about 05:21 UTC, on the stand-ins with the mcon) was 0.00120 on C_si (0.10 %) and 0.00333 on R_si (0.55 %), one sigma over 1000 resamples. The same command on `inside.csv` with `--point inside` (`wirco calibrate --jobs 6 --measured tests/cases/standin/inside.csv --samples tests/cases/standin/samples.csv --point inside`, 2026-12-21 at 05:31 UTC on cores 2 to 7 of the same host) gave 0.00102 on C_si (0.10 %) and 0.00374 on R_si (0.40 %).

| Point | C_si | 2.5 % to 97.5 % | R_si | 2.5 % to 97.5 % |
|---|---|---|---|---|
| outside | 1.19881 x nominal | 1.19703 to 1.20150 | 0.60716 x nominal | 0.59844 to 0.61225 |
| inside | 1.03085 x nominal | 1.02841 to 1.03254 | 0.94692 x nominal | 0.94098 to 0.95532 |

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

The main job's command with `--jobs 3` (`wirco calibrate --jobs 3 --measured tests/cases/standin/outside.csv --samples tests/cases/standin/samples.csv --point outside`), run cold into an empty output folder on 2026-12-21 at 05:31 UTC on cores 2 to 7 of the 8-core host (16.5 s), ran the calibrated corner at (C_si, R_si) = (1.198808, 0.607156) x nominal. Each period lies on its type's surface within the surface check's error at the outside point.

| Type | Calibrated corner | Surface at (R_si, C_si) | Difference | Occupied bins of the 100 samples |
|---|---|---|---|---|
| I | 624.31 ps | 624.29 ps | +0.004 % | -1.75 % to +2.25 % |
| II | 2987.96 ps | 2986.57 ps | +0.047 % | -2.25 % to +1.25 % |
| III | 2962.92 ps | 2962.44 ps | +0.016 % | -1.50 % to +2.00 % |
| IV | 9578.66 ps | 9568.47 ps | +0.106 % | -1.50 % to +1.75 % |

`CalibrateCommand.SamplesGiveTheSpreadAndTheHistograms` runs the same case and holds every type's calibrated period to its surface within 0.5 %. A run with R and C exchanged would miss type I's surface by about 18 %, because the main job's fit of type I gives 511.30 ps with the two scale factors swapped against 624.29 ps at (R_si, C_si).

## Nominal-device recovery

`make standin-nominal` writes `tests/cases/standin/outside_nominal.csv` and `inside_nominal.csv` from one engine run per type at each hidden point, with nominal devices. They hold no device noise, so calibrating them shows the model's own error on each axis. The figures below come from `wirco calibrate --jobs 6 --measured tests/cases/standin/outside_nominal.csv` and the same command on `inside_nominal.csv`, each run cold into an empty output folder of its own on 2026-12-21 at 05:32 UTC on cores 2 to 7 of the 8-core host. Both CSVs hold the periods with the mcon.

| Point | Hidden (C, R) | Recovered C_si | Recovered R_si | C error | R error | Start | Iterations | Condition number |
|---|---|---|---|---|---|---|---|---|
| outside | (1.20, 0.60) | 1.200005 x nominal | 0.602830 x nominal | +0.0004 % | +0.472 % | RCmax | 4 | 5.89 |
| inside | (1.03, 0.95) | 1.029956 x nominal | 0.949549 x nominal | -0.0043 % | -0.047 % | Cmin | 4 | 7.78 |

Every start reached the same point to 1e-12, in 3 or 4 iterations. The residuals left at the point are:

| Type | Outside | Inside |
|---|---|---|
| I | +0.007 ps (+0.0011 %) | -0.008 ps (-0.0013 %) |
| II | -0.205 ps (-0.0069 %) | +0.097 ps (+0.0035 %) |
| III | +0.134 ps (+0.0045 %) | -0.050 ps (-0.0019 %) |
| IV | +0.158 ps (+0.0017 %) | -0.092 ps (-0.0010 %) |

The R error at the outside point is the surfaces' own error. Type IV's surface is 0.114 % off at that point (row `surface_unseen_type4` of the sign-off of 2026-12-21 at 05:25 UTC), and 0.472 % is about 4.1 times that. Type IV's d ln D / d ln R there is R (k1 + k3 C) / D = 0.6 x (342.9 + 2968.8 x 1.2) / 9549.5 = 0.245 from its fit, and 1 / 0.245 = 4.1. R is the weakly observed axis, and type IV carries most of it.

The cold runs took 7.9 s (outside) and 11.1 s (inside). The outside command run again into the same folder, with every corner in its cache, took 0.45 s.

## Recovery bench

`wirco recovery [--standins DIR]` is the bench of the recovery rows. It reads the hidden points from `DIR/hidden_points.toml` (default `tests/cases/standin`) and calibrates `DIR/NAME.csv` for each point, in file order, into `NAME` under the bench's own folder (`--work`, else `$SIGNOFF_DIR`). Every corner comes from the main job's run cache (`build/wirco/cache`, or that of `--written`), which the bench never writes, so after the main job the bench starts no worker. Runs that the cache cannot answer go to the point's own folder.

A raised flag does not stop the bench. The point in `calibration.json` is still reported, so a planted fault ends as a failing figure and not as an error (D8, D9). An input that cannot be read, or a failed run, ends the command non-zero as in `calibrate`. After every calibration the bench hashes each measured file again and reads each `calibration.json` back from disk. It fails, naming the file, when the file is missing or not valid JSON, when `c_si` or `r_si` is missing, null (how the writer records a value that is not finite) or not above zero, when the flags list is missing, and when `measured_sha256` differs from the file's hash now (R4).

| Figure | Definition |
|---|---|
| `NAME_c_pct` | abs(C_si / C_hidden - 1), in percent |
| `NAME_r_pct` | abs(R_si / R_hidden - 1), in percent |

Each point also gets a line with the hidden and recovered values, the signed errors and the kinds of flags raised. `RecoveryCommand.NominalStandinsRecoverBothPoints` runs the bench on copies of the nominal-device CSVs named `outside.csv` and `inside.csv`. The same bench on such copies (`wirco recovery --jobs 6 --standins DIR`, with DIR holding `hidden_points.toml` and the two copies, 2026-12-21 at 05:32 UTC on cores 2 to 7 of the 8-core host, 22.2 s) printed 0.000421 and 0.471643 for outside (C, R) and 0.004271 and 0.047427 for inside, the errors of the table above.

On the committed Monte Carlo stand-ins with the mcon, the bench printed the figures below in `signoff run signoff/wirco.toml` on the 8-core host on 2026-12-21 from 05:25 to 05:29 UTC. It ran as `wirco recovery` with 8 workers, and its two cold calibrations took 15.3 s and 11.3 s inside the sign-off. Since the bench reads the main job's cache, it printed the same four figures in the sign-off on the 8-core host on 2026-12-21 at 07:41 UTC, in about 4 s with no worker started.

| Point | Hidden (C, R) | Recovered C_si | Recovered R_si | C figure | R figure | Flags |
|---|---|---|---|---|---|---|
| outside | (1.20, 0.60) | 1.198808 x nominal | 0.607156 x nominal | 0.099294 % | 1.192695 % | none |
| inside | (1.03, 0.95) | 1.030848 x nominal | 0.946917 x nominal | 0.082321 % | 0.324522 % | none |

Two earlier sets, both without the mcon, gave these figures in the same order:

- 0.099384 %, 1.199730 %, 0.082956 % and 0.326673 % on the stand-ins of the grouped generator (`wirco recovery --jobs 8`, 2026-12-20 at 22:23 UTC on the 8-core host, 10.1 s with both cold sweeps)
- 0.096319 %, 1.178411 %, 0.084479 % and 0.337645 % on the stand-ins made one oscillator at a time (`--jobs 2`, on the build of commit c255bd6, 2026-12-20 at 21:25 UTC)

The rows `recovery_outside_c`, `recovery_outside_r`, `recovery_inside_c` and `recovery_inside_r` bound each figure at 3 %. The oscillator study predicts the same four errors from the nominal-device periods and the measured median biases (doc/oscillator_study.md).

A hand check of the outside R figure: 0.607156 / 0.60 - 1 = 0.011927, or 1.1927 %, which the bench prints as 1.192695 % from the unrounded R_si.

## Planted faults

The recovery rows are what catches a wrong model, so the sign-off plants the four faults of the specification in a copy of the project and requires each to fail the row that its entry names. Each fault is a patch in `tests/faults/`, and `tests/faults/build.sh` configures a build tree of its own in the copy and remakes only the `wirco` binary. The copy carries the main job's run cache, and the recovery bench reads it. `k3_negated` and `dsi_type1` leave the runs alone, so every corner comes from that cache. `wire_cap_1000` changes the netlist, whose content is in the key, and `rc_exchanged` changes the element values that the look-up and the run both take, so both run their corners again (only the nominal corner of `rc_exchanged`, whose two scales are equal, is found). The copied `build/cmake` cannot be used, because its makefiles name the original tree by absolute path and would compile the original sources. Where ccache is installed, the build keeps its cache in `build/ccache`, keyed on paths relative to the project root, and the copy carries it along, so the fault's build compiles only the file that its patch touched and links. The stand-ins are never remade, so every fault is judged against the committed medians (D15).

In `signoff run signoff/wirco.toml` on the 8-core host on 2026-12-21 from 05:25 to 05:29 UTC, on the stand-ins with the mcon, the four named rows printed 8.519302 %, 66.66667 %, 83.33333 % and 80.58252 %, and the four faults took 94 s in all. The table below is from the recovery lines of that run.

| Fault | Outside (C_si, R_si) | Outside C, R figures | Inside (C_si, R_si) | Inside C, R figures | Flags | Named row |
|---|---|---|---|---|---|---|
| `rc_exchanged` | (0.607897, 1.198932) | 49.34 %, 99.82 % | (0.947335, 1.030933) | 8.03 %, 8.52 % | none | `recovery_inside_r` |
| `k3_negated` | (1.420370, 0.200000) | 18.36 %, 66.67 % | (1.296658, 0.200000) | 25.89 %, 78.95 % | bound, 4 residual | `recovery_outside_r` |
| `wire_cap_1000` | (0.200000, 0.200000) | 83.33 %, 66.67 % | (0.200000, 0.200000) | 80.58 %, 78.95 % | 2 bound, 4 residual, 4 range | `recovery_outside_c` |
| `dsi_type1` | (0.200000, 0.200000) | 83.33 %, 66.67 % | (0.200000, 0.200000) | 80.58 %, 78.95 % | 2 bound, 4 residual | `recovery_inside_c` |

The sign-off on the 8-core host on 2026-12-21 at 07:41 UTC, with the benches on the main job's cache, printed the same four figures, and the four faults took 88 s.

The earlier runs below were all made before the mcon:

- Each patch was first applied to a copy of commit a018e9a and run with `tests/faults/build.sh` and `wirco recovery --jobs 2` (2026-12-20, finished at 04:40 UTC on the 8-core host, about 20 s for each cold calibration). Every run ended with a figure, none with an error.
- On the stand-ins made one oscillator at a time, the sign-off's fault runs printed 8.521605 %, 66.66667 %, 83.33333 % and 80.58252 % for the four named rows (`.ci/run` on a clean clone of commit f4c3711, pinned to 2 cores, 2026-12-20 at 07:05 UTC), and the four faults took 152 s in all.
- Before the compiler ran with a fixed locale, every object missed the cache in the copies (0 hits of 105 in `ccache -s`), and the faults took 807 s on the same 2 cores. A copy of the project made by hand, with k3_negated applied and built in another locale, took 37 of its 38 objects from the cache and built in 43 s on one core.
- On the stand-ins of the grouped generator they printed 8.519955 %, 66.66667 %, 83.33333 % and 80.58252 % (`signoff run signoff/wirco.toml` on the 8-core host on 2026-12-20 at 22:49 UTC, 96 s for the four faults).

With R and C exchanged in the alter, the surfaces are those of the mirrored corners, so the projection lands on the hidden point with its axes swapped and raises no flag at all. Only the recovery rows see it, and least at the inside point, which lies close to C = R. The k3 and wire-capacitance faults end on a bound, so each names an axis that misses whatever the bound handling does (R2). With every wire capacitor 1000 times too large, type IV's nominal period is 8.73 us in the sign-off above, and every corner run still converged in 8 cycles because the transient is planned from the deck's own element values (D8).
