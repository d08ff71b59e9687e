# Stand-in measurements

We have no silicon, so the measured CSVs are Monte Carlo stand-ins made at two hidden points, outside at (C, R) = (1.20, 0.60) and inside at (1.03, 0.95) (`tests/cases/standin/hidden_points.toml`). Only the generator, the recovery bench, the surface check and the study read that file.

## Generator

`make standin` (`wirco standin`) runs samples 0 to 99 and is the only target that writes the stand-ins. Sample n is one batch ngspice deck made from `decks/standin.sp`:

- the kit's combined model library, section `tt_mm`, which sets `MC_MM_SWITCH=1` and so draws a mismatch value for every device, with `.option seed` set to 1000 + n
- eight oscillators, the four types at both points, each a subcircuit `rosc_typeN_POINT` whose wire elements hold the nominal value times the point's scale
- one enable ramp, which reaches each oscillator through a VCVS of its own (`e_typeN_POINT`)

All eight oscillators share one mismatch draw, as eight oscillators on one die would. Each oscillator has its own step from the engine's step rule for its own element values (the Elmore estimate over 200) and its own stop time, 1.5 times the estimate times 12 periods, because the estimate runs up to 40 % short for the long wires.

The oscillators run in groups of similar step. A group begins with the smallest step not yet placed and takes every oscillator whose own step is at most 1.25 times it, so no member runs coarser than its own step or finer than 0.8 times it. The groups follow from the steps alone and not from the type names. On sky130 met1, with the mcon, there are three groups:

- type I at both points at 2.86162 ps, set by type I at inside (type I at outside runs at 0.968 times its own 2.95662 ps)
- types II and III at both points at 9.8412 ps, set by type III at inside (type II at outside runs at 0.898 times its own 10.9604 ps)
- type IV at both points at 34.222 ps, set by type IV at outside (type IV at inside runs at 0.997 times its own 34.3209 ps)

The group steps are those of the committed set's decks. Each oscillator's own step is the step of its own `tran` in `wirco standin-sample --sample 0 --ungrouped`, run on 2026-12-21 at 05:33 UTC on cores 2 to 7 of the 8-core host.

The `.control` block prints the ngspice version, then runs one `tran` per group. It sets the VCVS gain of every member to 1 and of every other oscillator to 0, saves the members' probes only, and runs at the group's smallest step to the longest stop time of its members. Ten trig/targ measures per member then give the periods between rising crossings 1 to 11 of 0.9 V, and `destroy all` and `delete all` clear the plot and the save list before the next group.

Every sample runs as a job of the worker pool, at most one per core, with the deck and a `.spiceinit` holding `set num_threads=1` in `build/wirco/standin/all/decks/N/`. ngspice reads `.spiceinit` from the folder it starts in, so the pool starts each job there. The log goes to `build/wirco/standin/all/runs/N/worker.log`.

wirco reads each member's ten periods from the log and passes them through the engine's own period meter (three start-up periods, a window of five within 50 ppm, here at most ten periods). The stand-in period is therefore the mean over the same crossings that the engine would average. ngspice buffers its output but not its error lines, so an error line cannot be placed in a group by its position in the log. A member without all of its periods fails its whole group, and the message names every member of that group with the first error line of the log. A log line that reports an error, a warning, a failed measure or an unknown element fails the sample even when every period is there, and so does a period that is repeated or not a positive time. A failed sample fails the command, which writes nothing.

The command writes:

| File | Content |
|---|---|
| `tests/cases/standin/samples.csv` | sample, seed, type, point, period in ps (six decimals), the step of the `tran` that ran in ps, and the group, 800 rows |
| `tests/cases/standin/outside.csv`, `inside.csv` | the median of every type over the 100 samples at that point, as a measured CSV |

Each file begins with comment lines that name the command. Those of `samples.csv` also name the ngspice release that every sample's log printed and the grouping rule. The medians are taken from `samples.csv` as written, so `wirco calibrate --samples` finds them again. The reader requires the rows of one group of one sample to give one step.

## Second simulation

With the `tt` section in place of `tt_mm`, the same deck is a second simulation of the engine's nominal-device runs at the hidden points. `StandinCommand.NominalSectionMatchesTheEngine` runs sample 0 that way (`wirco standin-sample --sample 0 --section tt`) and holds every oscillator to the committed `outside_nominal.csv` and `inside_nominal.csv` within 0.01 %. That command and the same with `--ungrouped` were run on 2026-12-21 at 05:33 UTC on cores 2 to 7 of the 8-core host, with the mcon. Grouped, the eight periods agreed with the CSVs within 0.0031 % (type IV at the inside point, 9456.0156 ps against 9455.7204 ps). Run one at a time, they agreed within 1e-7 (type II at the inside point, 2762.1116 ps against 2762.1118 ps). Before the mcon the grouped deck had agreed within 0.0033 %, also at type IV inside (2026-12-20 at 21:29 UTC).

The largest move is a third of the 0.01 % bound, and it is type IV's. Type IV at the outside point still moved by 0.0027 %, although its own step is the step of its group. Sharing a `tran` changes the time points that ngspice takes, and we have not traced which of them move the crossings. Type I at the inside point, which also sets its group's step, moved by 0.1 ppm.

## Replay

The bench `standin` (`wirco standin-replay`) reruns samples 0, 14, 28, 42, 57, 71, 85 and 99 and prints `replay_pct`, the worst of abs(replayed / committed - 1) x 100 over their 64 periods, each replayed period rounded to six decimals as `samples.csv` holds it. Row `standin_replay` bounds it at 0.0001 %. Every replayed period must also have run at the committed step and in the committed group. A committed file that cannot be read, or one that lacks a replay sample, fails before any run. On the set with the mcon the bench printed `replay_pct = 0.000000` (`signoff run signoff/wirco.toml` on the 8-core host on 2026-12-21 from 05:25 to 05:29 UTC).

## Cost

The disabled oscillators stay in the circuit, so every transient evaluates the devices of every ring in the deck, and every enabled ring needs time points at its own edges. `bench/standin_cost.sh` runs sample 0 (`tt_mm`) once with each grouping and with 4 oscillators (the four types at the outside point, `bench/standin/four.toml`), 8 (the hidden points) and 16 (the eight twice, `bench/standin/sixteen.toml`). It then reruns both 8-oscillator decks with `.option klu`, which this ngspice accepts. `wirco standin-sample --ungrouped` gives one `tran` per oscillator, as the generator ran before the groups. The table is from one run of the script on 2026-12-20 from 21:30 to 21:50 UTC on the 8-core host, before the mcon, with three configurations at a time (`BENCH_JOBS=3`) while tests of the sweep ran on up to three other cores. It has not been run again with the mcon. CPU is user plus system time of the whole `wirco standin-sample` process with its ngspice child, or of ngspice alone for KLU.

| Oscillators | Transients | Solver | CPU | Wall | Largest process |
|---|---|---|---|---|---|
| 4 | 4 | Sparse 1.3 | 32.7 s | 33.1 s | 189 MB |
| 4 | 3 | Sparse 1.3 | 31.4 s | 31.8 s | 189 MB |
| 8 | 8 | Sparse 1.3 | 154.9 s | 155.5 s | 357 MB |
| 8 | 3 | Sparse 1.3 | 66.0 s | 66.7 s | 357 MB |
| 16 | 16 | Sparse 1.3 | 943.6 s | 947.8 s | 694 MB |
| 16 | 3 | Sparse 1.3 | 187.7 s | 188.1 s | 695 MB |
| 8 | 8 | KLU | 179.4 s | 189.5 s | 359 MB |
| 8 | 3 | KLU | 80.4 s | 80.6 s | 359 MB |

One transient per oscillator costs 4.7 times as much for 8 oscillators as for 4, and 6.1 times as much again for 16, so it grows faster than the square of the count. Grouped, the cost grows 2.1 and 2.8 times for the same steps. It is not linear, because each group's `tran` has more enabled rings, and so more time points, as the count grows. With four oscillators, types II and III share a `tran` and the three groups cost almost as much as four single runs. KLU gave the same periods as Sparse 1.3 to the seven digits that `.meas` prints and took 16 % and 22 % more CPU, so the generator keeps ngspice's default solver.

## The committed set

The committed set was made with `wirco --kit kits/sky130hd.toml standin --jobs 6` (the command of `make standin JOBS=6`) on 2026-12-21 from 04:56 to 05:21 UTC on the 8-core host, built from the working tree that became commit 4bb9c1d, whose decks and deck builder it ran. It was pinned to cores 2 to 7 while unit tests ran on cores 0 and 1. It took 25.2 min (1510.0 s inside `wirco standin`) and 8810 s of user CPU plus 64 s of system CPU (88 s of user CPU a sample). The architecture's budget is 15 min on 8 cores, so the set misses it, and `signoff/pending` holds `unmet:standin-budget` with these figures. Its 8810 CPU-s spread over 8 cores without loss would still take 18.4 min.

Six workers beside the unit tests are not the conditions of the earlier sets, so these times cannot be set against theirs. Both earlier sets were made before the mcon:

- The set of the grouped generator was made with `make standin JOBS=8` on 2026-12-20 from 21:49 to 22:10 UTC. Nothing else was started during that run, and the last configuration of the cost bench ended in its first minute. It took 20.5 min (1230 s inside `wirco standin`) and 9211 s of CPU in all, 92 CPU-s a sample. Eight samples at once cost more CPU each than the 66 s that sample 0 took with three configurations at a time, because the eight ngspice processes share the host's memory and its 36 MB of cache.
- The set made one `tran` per oscillator had taken 31.5 min with `--jobs 7` and 12042 s of CPU (120 s a sample, 2026-12-20 from 00:02 to 00:34 UTC).

Samples 0 to 99 kept their seeds, and the mcon moved every median as below. The columns before are the committed `outside.csv` and `inside.csv` of the grouped generator (commit 36b0d41), and the columns now are those with the mcon (commit 4bb9c1d).

| Type | Outside before | Outside now | Change | Inside before | Inside now | Change |
|---|---|---|---|---|---|---|
| I | 622.7429 ps | 624.7873 ps | +0.328 % | 592.8262 ps | 594.7923 ps | +0.332 % |
| II | 2980.8050 ps | 2988.5440 ps | +0.260 % | 2756.7632 ps | 2763.9052 ps | +0.259 % |
| III | 2952.1222 ps | 2959.8241 ps | +0.261 % | 2661.7732 ps | 2668.7688 ps | +0.263 % |
| IV | 9545.6831 ps | 9567.3872 ps | +0.227 % | 9434.8128 ps | 9454.1893 ps | +0.205 % |

The outside R figure of the recovery went from 1.199730 % to 1.192695 % (doc/calibration.md, Recovery bench), and the oscillator study's smallest margin, R at the outside point, went from 3.2 to 3.3 sigma (doc/oscillator_study.md, written again by `make study`).

When the groups replaced one `tran` per oscillator, before the mcon, type I and type III at the inside point ran at their own steps and moved by less than 3 ppm in every sample, and the other six oscillators moved by up to 35 ppm (type IV at the inside point). With the mcon only sample 0 has been compared, by `wirco standin-sample --sample 0 --ungrouped` (run above) against its committed grouped periods. Type I and type III at the inside point moved by less than 0.1 ppm, and the other six by up to 26 ppm (type IV at the outside point, which now sets its group's step).
