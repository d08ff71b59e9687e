# Period engine

The engine runs one oscillator deck at a time in a libngspice session. The deck (`decks/engine.sp`) takes the
typical section of the model library that the kit descriptor names (tt of sky130's combined library) line by line,
so ngspice parses only that corner's files, then includes the oscillator netlist from `build/wirco/netlists/`.
Supply and temperature are the tt Liberty's `nom_voltage` and `nom_temperature`. The deck is loaded once per type,
and every corner or point is set by `alter` on the flattened wire elements, each read back before the transient
starts.

Each stage wire reaches the cells' pins on li1 through one mcon at each end, written as `rvia<stage>_a` at the
driver and `rvia<stage>_b` at the load at the tech LEF's 9.30 ohm. The corners scale the wire alone, so the engine
never alters a stack, and it reads every stack back after the alters and fails when one has moved.

The transient runs in ngspice's background thread. Every accepted time point of the NAND output goes to the
period meter, and the run is halted as soon as the meter has converged, so the stop time is only an upper bound.

## Workers

libngspice keeps global state, so a process holds one session. The sweep and the surface check therefore make one job group per type (one deck with its list of points) and start the points that the cache cannot answer as worker processes, `wirco worker`, at most `--jobs` at once. When the workers outnumber the types, a type's points are cut into contiguous jobs of at least two points (doc/performance.md). Each job runs in `build/wirco/runs/<N>/`, where N is its place in job order, with `OMP_NUM_THREADS=1` and its output in `worker.log`. The pool is a fork, exec and wait loop. The main process reads every job's `result.json` and merges the runs back into type and point order, so the printed runs and the written files do not depend on the number of workers.

Before it starts any worker, the main process looks every point up in the run cache, and a group whose points are all cached starts no worker. A worker that exits non-zero or is killed by a signal fails the command, which names the type and the run folder. Its result file and the cache entries that it added are removed, and no further group is started.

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

From `make sweep` and `signoff run signoff/wirco.toml` on 2026-12-19, on the machine's 8-core host with four workers.

| Type | Corner | C | R | Period |
|---|---|---|---|---|
| I | nominal | 1.00 | 1.00 | 586.5 ps |
| I | Cmax | 1.17 | 0.78 | 618.3 ps |
| I | Cmin | 0.83 | 1.22 | 554.5 ps |
| I | RCmax | 0.92 | 1.25 | 572.8 ps |
| I | RCmin | 1.08 | 0.75 | 600.0 ps |
| II | nominal | 1.00 | 1.00 | 2707.5 ps |
| II | Cmax | 1.17 | 0.78 | 2993.2 ps |
| II | Cmin | 0.83 | 1.22 | 2400.2 ps |
| II | RCmax | 0.92 | 1.25 | 2620.0 ps |
| II | RCmin | 1.08 | 0.75 | 2784.7 ps |
| III | nominal | 1.00 | 1.00 | 2606.5 ps |
| III | Cmax | 1.17 | 0.78 | 2930.7 ps |
| III | Cmin | 0.83 | 1.22 | 2271.3 ps |
| III | RCmax | 0.92 | 1.25 | 2476.6 ps |
| III | RCmin | 1.08 | 0.75 | 2731.0 ps |
| IV | nominal | 1.00 | 1.00 | 9345.2 ps |
| IV | Cmax | 1.17 | 0.78 | 9987.7 ps |
| IV | Cmin | 0.83 | 1.22 | 8482.1 ps |
| IV | RCmax | 0.92 | 1.25 | 9419.9 ps |
| IV | RCmin | 1.08 | 0.75 | 9158.5 ps |

Every run converged after 8 periods with a window spread of 0.5 ppm to 14.6 ppm.

| Type | k1 | k2 | k3 | k4 | Largest corner residual | Worst unseen error |
|---|---|---|---|---|---|---|
| I | 6.2 ps | 196.7 ps | 3.4 ps | 380.2 ps | 0.006 ps (0.001 %) | 0.0035 % (outside point) |
| II | 97.7 ps | 1956.5 ps | 292.6 ps | 361.0 ps | 0.39 ps (0.015 %) | 0.051 % (outside point) |
| III | 43.1 ps | 2038.6 ps | 147.8 ps | 377.1 ps | 0.14 ps (0.006 %) | 0.017 % (outside point) |
| IV | 344.1 ps | 5746.4 ps | 2966.9 ps | 289.4 ps | 1.7 ps (0.018 %) | 0.12 % (outside point) |

The condition number of the five-corner design matrix is 296.3. The cold sweep of the four types took 5.7 s of wall time with four workers. The slowest run of each type took 0.78 s (I), 1.09 s (II), 1.13 s (III) and 1.05 s (IV), and each deck load took 0.3 s to 0.5 s. The worker counts are compared in the performance notes.
