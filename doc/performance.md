# Sweep performance

## Design

The engine keeps one libngspice session per worker process. A worker loads its oscillator deck once, then sets
every corner by `alter` on the stage-wire elements (each value is read back before the transient starts), and
halts each transient as soon as the period meter has converged. The models are parsed once per type, and no run
simulates past the crossing that settled its period.

libngspice holds one circuit state per process, so we run in parallel with processes rather than threads. The
sweep starts one worker per oscillator type (one job group), at most `--jobs` at once, and every session sets
`num_threads=1` so that a worker occupies one core.

The usual alternative is one batch deck per point, run with `ngspice -b`. Every deck then pays for its own model
load and must run to a fixed stop time, because a batch run cannot stop on convergence. In exchange it splits the
work more finely, since 20 decks can fill more cores than four job groups.

## Benchmark

`bench/sweep.sh` is run by hand from the repository root and is not part of CI. It times the cold corner sweep of
the four types with 1, 2 and `nproc` workers, each into a fresh output folder. It then writes the same 20 points
as batch decks and runs them with `xargs -P` at the same process counts. Each deck contains:

- the nominal netlist with every `rwire*` value scaled by the point's R scale and every `cwire*` value by its C scale
- one `.tran` with the engine's step for that point, stopping after (cycles + 2) periods
- a `.meas` of the mean period over the same five rising crossings that the engine's meter averaged
- a `.spiceinit` with the engine session's `set` lines, `num_threads=1` first

The decks are run twice. The `.lib` flavour loads the models with `.lib` of the kit's combined library at tt, and
the direct flavour copies the engine deck's `.include` lines of the tt section's files. Every deck must print its
period, otherwise the benchmark fails. The steps and the engine periods for the comparison are taken from the
1-worker sweep.

```
bench/sweep.sh                       # 1, 2 and nproc processes
BENCH_JOBS="1 2" bench/sweep.sh      # fewer processes on a busy host
WIRCO=other/wirco bench/sweep.sh     # another binary
```

## Results

One run of `bench/sweep.sh` on 2026-12-19 at 22:51 UTC, on a host with `nproc` 8 and ngspice-45. We started
nothing else on the host during the run, and the 1-minute load average of 1.44 at its start was left over from
earlier builds. Every figure is from that single run, not a median. The sweep time covers the whole `wirco`
process, fit and files included, while the batch time covers the `xargs` run of decks already written.

| Processes | Sweep | Batch `.lib` | Batch direct | `.lib` / sweep | Direct / sweep |
|---|---|---|---|---|---|
| 1 | 21.08 s | 151.44 s | 28.98 s | 7.18 | 1.37 |
| 2 | 10.76 s | 83.38 s | 13.56 s | 7.75 | 1.26 |
| 8 | 5.53 s | 21.24 s | 4.09 s | 3.84 | 0.74 |

| Engine speed-up | Factor |
|---|---|
| 1 to 2 workers | 1.96 |
| 2 to 8 workers | 1.95 |
| 1 to 8 workers | 3.81 |

The largest relative difference between a batch period and the engine's period was 1.9e-11 in both flavours
(type II at Cmin). That is at the ten digits that `.meas` was asked to print, so the batch decks are the same
circuits as the engine's.

## Observations

- The `.lib` route is the expensive part of a batch deck. At one process the 20 `.lib` decks took 151.44 s
  against 28.98 s for the same decks with direct includes.
- With direct includes and one or two processes, the batch still took 1.3 to 1.4 times the sweep's wall time. A
  batch deck repeats the model load for every point and runs on to a fixed stop time past the last crossing that
  it measures, while the engine loads each deck once and halts at convergence.
- At 8 processes the direct batch (4.09 s) beat the sweep (5.53 s). The sweep has only four job groups, so it
  started four workers and left four cores idle, and its wall time is that of the slowest type. The batch spread
  its 20 decks over all eight processes.
- The sweep's speed-up beyond 4 workers is capped by the four job groups. Splitting a type's points over more
  than one worker could lift that cap, at the cost of one more deck load per extra worker.
- The 8-process figures are the most exposed to any other load on the host, because they use every core.
