# Wirco

Wirco calibrates the interconnect corners of sky130 from ring-oscillator periods. Each oscillator type is simulated with ngspice at the five RC corners of the corner spec, and its period is fitted as D = k1 R + k2 C + k3 RC + k4, with R and C as scale factors against the tech LEF's nominal met1 values. The method follows "Calibration of Interconnect Corners Using On-Chip Ring Oscillators", sections II and III.

Everything that the kit supplies is named in one descriptor, `kits/sky130hd.toml`: the model library with its typical and mismatch sections, the tech LEF, the tt Liberty, the kit's name in signoff, the cells' pin layer, the supply and ground pins, and each measured layer with its NAND and inverter cells. It names files and cells only. Supply and temperature come from the Liberty's `nom_voltage` and `nom_temperature` (1.8 V and 25 C), and the crossing level of the period meter is half the supply. Every command reads it (`--kit`, default `kits/sky130hd.toml`), and so does `make extract` for the cells that it extracts. `wirco kit` prints what the descriptor names, with each measured layer's via stack. Only met1 is measured in this release.

Each stage wire runs on met1 and reaches the cells' pins on li1 through one mcon at each end. The tech LEF reader reads every cut layer's `RESISTANCE`, and the deck builder writes each end's stack as one resistor (`rvia<stage>_a` at the driver, `rvia<stage>_b` at the load) at the LEF's 9.30 ohm. The corners and the calibrated point scale the wire's R and C only, the engine never alters a stack and reads every stack back after its alters, and the SPEF carries both stacks at nominal in each net's `*RES`.

All four oscillator types of the paper's Table I are built, with the corner sweep, the surface fits and the checks of both against direct runs. The runs go to worker processes, at most one per core, and a type's points are split over several workers when the workers outnumber the types. `wirco calibrate` reads a measured CSV of median periods and projects it onto the four surfaces to find (R_si, C_si), with its spread by bootstrap over the Monte Carlo samples behind the medians. With those samples it also runs every type at (R_si, C_si) and draws, per type, the histogram of each sample's period error at every corner and at the calibrated one. The stand-in measurements are 100 committed Monte Carlo samples at two hidden points (doc/standin.md), and the oscillator study (doc/oscillator_study.md) measures their bias, noise and recovery margin. The engine and the stand-ins drive the enable from an ideal source and put no load on y1 beyond the ring, and the recovery holds for rings driven and loaded so. A cell that drives the enable or reads y1 out on a chip is not modelled, and it can move R_si past the 3 % bound. When no flag is raised, the calibration writes the calibrated models: the layer RC for OpenROAD, and a SPEF and a cut Verilog netlist of every oscillator for OpenSTA. Every calibration also writes a findings report for the designer (doc/findings.md): the nearest corner, whether silicon lies inside the corners' span, every corner's period error with the optimistic ones marked, the long-wire margin, and the distance of a scribe-line pair when one is given. Two benches read them back with the tools that consume them, a third plays the layer RC back in plain ngspice decks against the measured medians, and a fourth times each SPEF's ring path in OpenSTA against the engine's half-period. The sign-off plants four faults and requires each to fail a recovery row. `signoff/pending` lists everything that is not built yet.

## Fresh machine

The main job on the committed inputs (the corner sweep, then the calibration of the Monte Carlo stand-in medians at the outside hidden point, `tests/cases/standin/outside.csv`, with the spread over their samples):

```
make calibrate
```

The tests:

```
make test
```

Both first install the Debian packages they need when one is missing (`.ci/deps.sh`, the one list that `.ci/run` installs too). As a user who is not root, a missing package stops the build with the list to install. `make calibrate` builds only the `wirco` binary and `make test` builds the tests too, both with CMake into `build/cmake` (a Release build at -O2 without debug information, with precompiled headers, and the tests' own sources at -O0), and both first write the kit descriptor's cells, extracted with capacitance, to `build/extracted/` with `signoff extract`. `KIT=FILE` names another descriptor. `PDK_ROOT` must name the kit folder. `JOBS` defaults to the cores this process may use (as `nproc` counts them) and is passed to the build, to ctest and to every `wirco` command as `--jobs`. `make calibrate MEASURED=FILE SAMPLES=` calibrates another CSV without a spread, and `SAMPLES=FILE POINT=NAME` give it one. `SCRIBE_C=C SCRIBE_R=R` pass a scribe-line pair to the findings as `--scribe-c` and `--scribe-r`, both in x nominal. The command exits 1 when the result raises a flag (doc/calibration.md). CI runs `.ci/run`, which installs the packages, runs `make test` and `make calibrate`, writes the oscillator study and the sample findings report again and compares each with the committed one, and then runs the whole sign-off.

`wirco` finds the project root as the nearest folder at or above the current one that holds `decks/engine.sp`, or takes it from `--root`, which is relative to the current folder. Run elsewhere without `--root`, it stops and says that `--root` must name the root. Every other relative path option (`--kit`, `--lef`, `--models`, `--corners`, `--out`, `--measured`, `--samples`, `--standins`, `--points`, `--output`, `--written`, `--work`, `--log`) is taken relative to the root, never to the current folder. `--lef` and `--models` replace the descriptor's files, `--out DIR` replaces `build/wirco`, and `--jobs N` (a whole number of at least 1, default: the cores this process may use) bounds the workers. Usage errors end with status 2, and every other error with status 1.

`make findings-sample` rewrites `doc/findings_sample.md` from the main job's `findings.md`.

`make standin` reruns the 100 Monte Carlo samples and rewrites `samples.csv`, `outside.csv` and `inside.csv` in `tests/cases/standin` (25.2 min on 6 workers pinned to cores 2 to 7 of the 8-core host while unit tests ran on the other two, 2026-12-21, doc/standin.md), `make study` rewrites `doc/oscillator_study.md` from them, and `make standin-nominal` rewrites the two nominal-device CSVs. No other target writes any of these files.

## Tools and packages

| Need | Source |
|---|---|
| `signoff` | the machine's sign-off command (see below) |
| libngspice 45 and `sharedspice.h` | the machine's ngspice build under `/usr/local` (Debian's libngspice0 is version 44 and is not used) |
| OpenROAD | the machine's `openroad`, for the tech LEF reference test and the `layer_rc` and `direct` benches |
| OpenSTA | the machine's `sta`, for the `spef` and `sta` benches and the slew-iteration test |
| sky130A with sky130_fd_sc_hd | `$PDK_ROOT` |
| Eigen, fmt, toml++, CLI11, nlohmann-json, GoogleTest, OpenSSL | Debian packages, on the list of `.ci/deps.sh` |
| gnuplot with the pngcairo terminal | Debian package gnuplot-nox, on the list of `.ci/deps.sh`. `wirco calibrate` fails without it when samples are given |
| ccache | Debian package, on the list of `.ci/deps.sh`. Used when it is on PATH, so that a planted fault's copy compiles only the files its patch touched |

## Sign-off

The project needs the `signoff` command. It judges what Wirco builds, and only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

```
signoff run signoff/wirco.toml
```

The specification's limits are in `signoff/wirco.limits.toml`, a locked copy that is never edited here. The configuration `signoff/wirco.toml` names the oscillators and their benches:

| Bench | Figure | What it does |
|---|---|---|
| `surface` | `unseen_type1_pct` to `unseen_type4_pct` | runs every type directly at the hidden points and at (C, R) = (0.90, 1.10), (1.10, 0.90) and (1.25, 0.70), and prints the worst error of the fitted surface |
| `period_type1` to `period_type4` | `engine_error_pct` | reruns the engine's nominal run as a plain ngspice deck and compares the `.meas` period with the engine's |
| `recovery` | `outside_c_pct`, `outside_r_pct`, `inside_c_pct`, `inside_r_pct` | calibrates each committed stand-in CSV into a folder of its own, with the corners from the main job's run cache, and prints abs(recovered / hidden - 1) on each axis |
| `standin` | `replay_pct` | reruns stand-in samples 0, 14, 28, 42, 57, 71, 85 and 99 and prints their worst difference from the committed periods |
| `layer_rc` | `worst_pct` | sources the written `layer_rc.tcl` in OpenROAD after the tech LEF and the tt Liberty, and compares every routing layer's R and C at full precision with the LEF reader's minimum-width values times (R_si, C_si) |
| `spef` | `worst_pct` | reads every written SPEF with its cut Verilog in OpenSTA, and compares each net's total R (from its `*RES`) with length times the LEF reader's per-um value at that wire's own width times R_si plus both via stacks at the LEF's cut resistance, and its total C (from `report_net`) with length times the per-um value times C_si. The `*D_NET` total is held to the sum of the net's `*CAP` |
| `direct` | `type1_pct` to `type4_pct` | sources `layer_rc.tcl` in OpenROAD, rebuilds every stage wire from the met1 R and C that OpenROAD then holds (type III's 0.28 um wire from the LEF reader times (R_si, C_si), because `set_layer_rc` holds minimum-width values), runs each type as a plain batch deck (`decks/direct.sp`, via stacks at nominal) and prints abs(D_direct / D_si - 1) against the measured CSV that the main job calibrated |
| `sta` | `type1_pct` to `type4_pct` | runs the engine at (C_si, R_si) with nominal devices, times each type's written SPEF and Verilog in OpenSTA (`sta/sta_ring.tcl`, `dmp_ceff_elmore`, enable held at 1, `ring_out` loaded with the NAND B pin's rise and fall capacitance, `ring_in` slews iterated to those at `ring_out`), and prints abs(ring path / half-period - 1), with every stage arc's slew and load beside its Liberty table's index range |

The sign-off also plants the four faults of the specification, each a patch in `tests/faults/` marked as a deliberate test bug, in a copy of the project. `tests/faults/build.sh` remakes only the `wirco` binary there, so each fault is caught against the committed stand-ins, and each must fail the recovery row that its entry names.

| Fault | Planted in | Row it fails |
|---|---|---|
| `rc_exchanged` | the engine, which alters the resistors by the C scale and the capacitors by the R scale | `recovery_inside_r` |
| `k3_negated` | the surface fit, which returns k3 with its sign reversed | `recovery_outside_r` |
| `wire_cap_1000` | the deck builder, which writes every wire capacitor at 1000 times its LEF value | `recovery_outside_c` |
| `dsi_type1` | the measured periods, which reach the projection with type I's D_si for every type | `recovery_inside_c` |

An accuracy row (surface, engine period, recovery, direct runs, STA, layer RC, SPEF nets) never stands on the pending list, and CI fails if one does (`.ci/pending_accuracy.sh`).

Every type has a `direct_typeN` row, which is never left out. A type whose OpenSTA ring path misses `sta_typeN` is left out of the written SPEF and Verilog by listing `spef-typeN` with its measured error in `signoff/omitted_types`, which `wirco calibrate` and the `spef` and `sta` benches read. It then stands on the pending list as `omitted:spef-typeN`, and only then may its `sta_typeN` row be absent. The `sta` bench still times such a type, from a SPEF that it writes into its own folder. The same script holds the list, the pending rows and the configuration to one another. The list is empty.

## Outputs

| Path | Content |
|---|---|
| `build/wirco/netlists/rosc_typeN.sp` | the oscillator with its stage wires as five pi sections between their two via stacks at nominal values, followed by the extracted kit cells |
| `build/wirco/corner_periods.csv` | period of every type at every corner, with cycles and spread |
| `build/wirco/fits.txt`, `fits.json` | k1 to k4 per type, the residual at every corner and the condition number |
| `build/wirco/calibration.json`, `calibration.md` | the flags (at the top of `calibration.md`, with each flagged value marked), the calibrated point (R_si, C_si), every type's residual, the solver's iterations and condition number, the spread of the point when samples were given, and the inputs: the layer and its nominal R and C per um at each oscillator width, its via stack, the ngspice release, device section, supply and temperature, and every input file by path and SHA-256 |
| `build/wirco/findings.md`, `findings.json` | written by every calibration, after `calibration.json`, from that file, `corner_periods.csv` and `fits.json`, and ending with the same inputs. With a flag raised, the flags stand at the top and no verdict is given |
| `build/wirco/layer_rc.tcl` | written only when no flag is raised: `set_layer_rc` for every routing layer of the tech LEF at its minimum width, in kohm/um and pF/um, scaled by (R_si, C_si), with the inputs in its header comment. Source it after a Liberty in kohm and pF |
| `build/wirco/spef/rosc_typeN.spef` | written only when no flag is raised: SPEF of the oscillator cut at the NAND's B pin, one `*D_NET` per stage wire with its five pi sections at (R_si, C_si) between its two via stacks at nominal, each wire at its own width, the last one as `ring_out`, with the inputs in its `//` header comment |
| `build/wirco/sta/rosc_typeN.v` | written only when no flag is raised: the cut oscillator with the kit cell names, ports `en`, `ring_in` and `ring_out` |
| `build/wirco/histograms/typeN.csv`, `typeN.png` | with samples only, the error of every sample against each corner's period and the calibrated corner's, in bins of 0.25 %, and their plot. The text histograms are in `calibration.md` |
| `build/wirco/benches/period_typeN.sp` | the second-simulation deck of each type |
| `build/wirco/standin/LABEL/` | stand-in decks (`decks/N/`) and their ngspice logs (`runs/N/worker.log`), for `all`, `replay` or `sample` |
| `build/wirco/runs/N/` | the Nth job of the last sweep, a whole type or a part of one: its engine deck, ngspice log (`run.log`), output (`worker.log`) and results (`result.json`) |
| `build/wirco/runs/main/` | the main process's ngspice log, which only reads the version for the cache key |
| `build/wirco/cache/` | measured periods keyed by the SHA-256 of everything that reaches ngspice, with included files by content and by paths within the output folder, the root or `$PDK_ROOT`. The `surface`, `recovery` and `sta` benches read it and never write it |
| `build/surface/` | `make surface`: the surface bench's own runs and `surface_check.csv`, its direct runs against the surface at the unseen points. In the sign-off the bench writes them under its own folder |

## Layout

| Folder | Content |
|---|---|
| `src/tech` | tech LEF reader, with the cut layers and a wire's via stack |
| `src/kit` | kit descriptor reader, and the Liberty's nominal supply and temperature |
| `src/spice` | deck builder, libngspice session, period meter, run cache, worker pool, stand-in decks |
| `src/calib` | corner spec, surface fit, corner-period table, measured CSV, projection and its flags, samples, bootstrap spread, recovery figures, the study, units |
| `src/writers` | layer RC, SPEF, cut Verilog, the omitted list |
| `src/readback` | readers of the written SPEF and of OpenSTA's reports, the Liberty tables of a stage arc |
| `src/report` | findings report, its readers of the calibration's result files, the corners' hull, error histograms |
| `src/cli` | the `wirco` command and its job groups |
| `kits` | one descriptor per kit |
| `corners` | corner spec per kit and the surface check's unseen points |
| `decks` | SPICE deck templates, and the cell probe behind the period estimate |
| `sta` | OpenROAD and OpenSTA Tcl |
| `report` | the gnuplot script of the histogram plots |
| `bench` | the sweep benchmark (`bench/sweep.sh`) and the stand-in cost table (`bench/standin_cost.sh`), neither run in CI |
| `signoff` | sign-off configuration, locked limits, pending list, omitted list |
| `tests` | GoogleTest units and command tests (`unit`), our own inputs (`cases`, the oscillators of a layer in `cases/<kit>/<layer>`), the CI script tests (`ci`), the slew-iteration test and the crossed-slew patch (`sta`), the planted faults (`faults`) |
| `doc` | engine, calibration, findings and stand-in notes, the oscillator study, the sample findings report, performance, the project's review table, and probes of review cases |
