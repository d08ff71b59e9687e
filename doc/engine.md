# Period engine

The engine runs one oscillator deck at a time in a libngspice session. The deck (`decks/engine.sp`) takes the
typical section of the model library that the kit descriptor names (tt of sky130's combined library) line by line,
so ngspice parses only that corner's files, then includes the oscillator netlist from `build/wirco/netlists/`.
Supply and temperature are the tt Liberty's `nom_voltage` and `nom_temperature`. The deck is loaded once per type,
and every corner or point is set by `alter` on the flattened wire elements, each read back before the transient
starts. The engine and the stand-ins drive the enable from an ideal source and put no load on y1 beyond
the ring, and the recovery holds for rings driven and loaded so. A cell that drives the enable or reads y1 out on a
chip is not modelled, and it can move R_si past the 3 % bound.

Each stage wire reaches the cells' pins on li1 through one mcon at each end, written as `rvia<stage>_a` at the
driver and `rvia<stage>_b` at the load at the tech LEF's 9.30 ohm. The corners scale the wire alone, so the engine
never alters a stack, and it reads every stack back after the alters and fails when one has moved.

The transient runs in ngspice's background thread. Every accepted time point of the NAND output goes to the
period meter, and the run is halted as soon as the meter has converged, so the stop time is only an upper bound.

## Workers

libngspice keeps global state, so a process holds one session. The sweep and the surface check therefore make one job group per type (one deck with its list of points) and start the points that the cache cannot answer as worker processes, `wirco worker`, at most `--jobs` at once. When the workers outnumber the types, a type's points are cut into contiguous jobs of at least two points (doc/performance.md). Each job runs in `build/wirco/runs/<N>/`, where N is its place in job order, with `OMP_NUM_THREADS=1` and its output in `worker.log`. The pool is a fork, exec and wait loop. The main process reads every job's `result.json` and merges the runs back into type and point order, so the printed runs and the written files do not depend on the number of workers.

Before it starts any worker, the main process looks every point up in the run cache, and a group whose points are all cached starts no worker. A worker that exits non-zero or is killed by a signal fails the command, which names the type and the run folder. Its result file and the cache entries that it added are removed, and no further group is started.

## Run cache

A run is cached in `build/wirco/cache/` under the SHA-256 of the deck text, the alter commands as sent, the transient and meter settings, the thread setting, the seed and the ngspice version, together with every file that the deck includes. Every path in the key is written relative to the first folder that holds it, in this order: the output folder (`out/netlists/rosc_type1.sp`), the project root (`root/...`) and `$PDK_ROOT` (`$PDK_ROOT/sky130A/...`). That holds for the `.include` and `.lib` lines of the deck text and for the list of included files, which also carries each file's SHA-256. A calibration written to another folder or from another clone therefore finds the main job's entries, while one changed byte in any included file misses. The look-up by scale factors takes the element values of the run it stands for, so a point is looked up under exactly the alters that it would send.

The main process prints how many of its runs each cache answered. `--read-cache DIR` adds a cache that is looked up after the output folder's own and is never written, not even to delete a torn entry. A `--read-cache` that is not a folder fails before any run. The `surface`, `recovery` and `sta` benches read the main job's cache this way (`build/wirco/cache`, or that of `--written`) and store their own runs under their own folder. In the sign-off on the 8-core host on 2026-12-21 at 07:41 UTC the main job's cache answered the 20 corners of `surface` (whose 20 unseen points ran), all 40 corner runs of `recovery` and the 4 calibrated runs of `sta`. In CI, where `wirco study` has run the hidden points into the same cache before the sign-off, `surface` found 28 of its 40 runs there (CI of commit 9f66775, doc/performance.md).

## Settings

| Setting | Value |
|---|---|
| threshold | half the supply (0.9 V), rising |
| start-up periods skipped | 3 |
| window K | 5 periods |
| convergence bound | 50 ppm, (max - min) / mean over the window |
| cycle limit | 40 periods |
| maximum step | period estimate / 200 |
| stop time | 4 x estimate x (cycle limit + 2) |

The estimate is the Elmore delay of every stage from the deck's own element values, with each cell's drive
resistance, self load and pin capacitance from `decks/stage_estimate.toml`. That file is written by
`decks/stage_probe.sh` from two loads on the extracted cells, and it only sets the step and the stop time.

## Figures

The corner periods are from the main job's cold sweep (`make calibrate JOBS=8`, 2026-12-21 at about 05:21 UTC, on the machine's 8-core host), with the mcon at both ends of every stage wire.

| Type | Corner | C | R | Period |
|---|---|---|---|---|
| I | nominal | 1.00 | 1.00 | 588.4 ps |
| I | Cmax | 1.17 | 0.78 | 620.3 ps |
| I | Cmin | 0.83 | 1.22 | 556.3 ps |
| I | RCmax | 0.92 | 1.25 | 574.7 ps |
| I | RCmin | 1.08 | 0.75 | 602.0 ps |
| II | nominal | 1.00 | 1.00 | 2714.5 ps |
| II | Cmax | 1.17 | 0.78 | 3000.9 ps |
| II | Cmin | 0.83 | 1.22 | 2406.4 ps |
| II | RCmax | 0.92 | 1.25 | 2626.7 ps |
| II | RCmin | 1.08 | 0.75 | 2792.0 ps |
| III | nominal | 1.00 | 1.00 | 2613.3 ps |
| III | Cmax | 1.17 | 0.78 | 2938.3 ps |
| III | Cmin | 0.83 | 1.22 | 2277.4 ps |
| III | RCmax | 0.92 | 1.25 | 2483.2 ps |
| III | RCmin | 1.08 | 0.75 | 2738.1 ps |
| IV | nominal | 1.00 | 1.00 | 9364.1 ps |
| IV | Cmax | 1.17 | 0.78 | 10009.3 ps |
| IV | Cmin | 0.83 | 1.22 | 8498.2 ps |
| IV | RCmax | 0.92 | 1.25 | 9437.5 ps |
| IV | RCmin | 1.08 | 0.75 | 9178.5 ps |

Every run converged after 8 periods, with a window spread of 0.001 ppm (type III at RCmin) to 15.5 ppm (type IV at Cmin).

| Type | k1 | k2 | k3 | k4 | Largest corner residual | Worst unseen error |
|---|---|---|---|---|---|---|
| I | 6.2 ps | 197.2 ps | 3.4 ps | 381.6 ps | 0.006 ps (0.001 %) | 0.0038 % (outside point) |
| II | 97.7 ps | 1961.2 ps | 293.2 ps | 362.7 ps | 0.39 ps (0.015 %) | 0.050 % (outside point) |
| III | 43.1 ps | 2043.4 ps | 148.2 ps | 378.7 ps | 0.14 ps (0.006 %) | 0.017 % (outside point) |
| IV | 342.9 ps | 5761.6 ps | 2968.8 ps | 292.4 ps | 1.7 ps (0.018 %) | 0.11 % (outside point) |

The fits are the main job's. The unseen errors are the `surface` bench's rows in `signoff run signoff/wirco.toml` on the same host on 2026-12-21 from 05:25 to 05:29 UTC. The condition number of the five-corner design matrix is 296.3.

The cold sweep alone, `wirco sweep --jobs 4` into an empty output folder on 2026-12-21 at 05:31 UTC, took 8.1 s of wall time with four workers on cores 2 to 7, while CI ran on cores 0 and 1. The slowest run of each type took 1.38 s (I), 1.39 s (II), 1.66 s (III) and 1.70 s (IV), and each deck load took 0.41 s to 0.61 s. The sweep of 2026-12-19 (`make sweep`, before the mcon) had taken 5.7 s with four workers. The worker counts are compared in the performance notes.
