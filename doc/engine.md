# Period engine

The engine runs one oscillator deck at a time in a libngspice session. The deck (`decks/engine.sp`) takes the
tt section of the kit's combined model library line by line, so ngspice parses only that corner's files, then
includes the oscillator netlist from `build/wirco/netlists/`. The deck is loaded once per type, and every corner
or point is set by `alter` on the flattened wire elements, each read back before the transient starts.

The transient runs in ngspice's background thread. Every accepted time point of the NAND output goes to the
period meter, and the run is halted as soon as the meter has converged, so the stop time is only an upper bound.

## Settings

| Setting | Value |
|---|---|
| threshold | 0.9 V, rising |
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

From `make sweep` and `build/cmake/bin/wirco surface` on 2026-12-19, on the machine's 8-core host.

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

Every run converged after 8 periods with a window spread of 0.5 ppm to 7.3 ppm.

| Type | k1 | k2 | k3 | k4 | Largest corner residual | Worst unseen error |
|---|---|---|---|---|---|---|
| I | 6.2 ps | 196.7 ps | 3.4 ps | 380.2 ps | 0.006 ps (0.001 %) | 0.0035 % (outside point) |
| II | 97.7 ps | 1956.5 ps | 292.6 ps | 361.0 ps | 0.39 ps (0.015 %) | 0.051 % (outside point) |

The condition number of the five-corner design matrix is 296.3. A cold sweep of both types took 9.9 s of wall
time (median of three), of which each deck load took 0.4 s and each run 0.7 s to 1.1 s. With a warm cache the
sweep took 0.05 s.
