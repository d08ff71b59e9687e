# Sweep performance

## Design

The engine keeps one libngspice session per worker process. A worker loads its oscillator deck once, then sets
every corner by `alter` on the stage-wire elements (each value is read back before the transient starts), and
halts each transient as soon as the period meter has converged. The models are parsed once per job, and no run
simulates past the crossing that settled its period.

libngspice holds one circuit state per process, so we run in parallel with processes rather than threads. Each
oscillator type is a job group, one deck with its list of points. The main process answers what it can from the
run cache and hands the remaining points to worker processes, at most `--jobs` at once. Every session sets
`num_threads=1` so that a worker occupies one core.

When the workers do not outnumber the groups, each group with uncached points is one job. Otherwise the groups
are cut into more jobs so that every worker has work. A job pays a deck load of its own, which took 0.36 s to
0.77 s against 0.7 s to 2.1 s for one transient in the ordering runs below (2026-12-20 on the 8-core host, three processes
at once, before the mcon), so a group is never cut into jobs of fewer than two points. The split is chosen from the point counts and
the worker count alone (`split_job_groups` in `src/spice/pool.cpp`):

- every group with uncached points starts with one job
- while there are fewer jobs than workers, the group with the most points per job takes one more, provided that
  each of its jobs keeps at least two points, and a tie goes to the earlier group
- each group's uncached points are then cut, in their own order, into that many contiguous parts whose sizes
  differ by one point at most, the longer parts first

A group with a single uncached point is therefore never split. With the four types of five corners, 5 workers
cut type I into parts of three and two points, and 8 workers cut every type that way. After `make calibrate`
the corners are in the main job's cache, which `wirco surface` reads, so it splits only the unseen points.

Each job runs in `runs/<N>/`, numbered in job order, and its folder may hold a whole type or part of one. The
main process requires every `result.json` to hold exactly its job's points in order, then merges the cached and
the new runs back into type and point order, so the printed runs and the written files do not depend on the
number of workers. A failed job loses its `result.json` and the cache entries that it added, while jobs that
ended well keep theirs.

Splitting is only sound if a period does not depend on the points that ran before it in the same session. Before
the mcon, we ran each of the ten points of the sweep and the surface check alone in a fresh session, and again within one session
of all ten in forward and in reverse order, for all four types and each time with an empty cache. All 40
periods, cycle counts and spreads agreed bit for bit, so the sessions run their points one after another without
a `reset`, and the cache key is unchanged. In a copy that sent `reset` before each run's alters, a run cost 0.06 s
to 0.16 s more (0.10 s median) and the 40 results were the same bits. A `reset` after the alters rebuilds the
circuit from the deck and drops them, which the read-back of the altered values caught.

The usual alternative is one batch deck per point, run with `ngspice -b`. Every deck then pays for its own model
load and must run to a fixed stop time, because a batch run cannot stop on convergence. In exchange it can give
each of the 20 points a process of its own, while the sweep keeps at least two points in every job.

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

Two runs of `bench/sweep.sh` on 2026-12-20, at 22:11 and at 22:23 UTC, on the 8-core host with ngspice-45 and the
split sweep, before the mcon. We started nothing else during either run. The 1-minute load average was 0.99 and 1.29 at their
starts, left over from the stand-in run and the first benchmark. The sweep time covers the whole `wirco` process,
fit and files included, while the batch time covers the `xargs` run of decks already written. Each cell gives the
first run, then the second.

| Processes | Sweep | Batch `.lib` | Batch direct | `.lib` / sweep | Direct / sweep |
|---|---|---|---|---|---|
| 1 | 27.48 s, 27.49 s | 180.16 s, 207.46 s | 28.05 s, 45.35 s | 6.56, 7.55 | 1.02, 1.65 |
| 2 | 15.62 s, 15.21 s | 90.18 s, 121.14 s | 23.15 s, 22.31 s | 5.77, 7.96 | 1.48, 1.47 |
| 8 | 4.92 s, 5.37 s | 34.43 s, 36.37 s | 6.66 s, 7.02 s | 7.00, 6.77 | 1.35, 1.31 |

| Engine speed-up | Factor |
|---|---|
| 1 to 2 workers | 1.76, 1.81 |
| 2 to 8 workers | 3.17, 2.83 |
| 1 to 8 workers | 5.59, 5.12 |

The largest relative difference between a batch period and the engine's period was 1.9e-11 in both flavours and
both runs (type II at Cmin). That is at the ten digits that `.meas` was asked to print, so the batch decks are the
same circuits as the engine's.

The run of 2026-12-19 at 22:51 UTC, before the split, gave 21.08 s, 10.76 s and 5.53 s for the sweep at 1, 2 and 8
processes, and 28.98 s, 13.56 s and 4.09 s for the direct batch. Its 8-process sweep started four workers.

## Observations

- With 8 workers the sweep now starts eight jobs of three and two points, and it beat the direct batch by 1.35
  and 1.31 times, where the batch had been 1.35 times faster. The engine's speed-up from 1 to 8 workers went from
  3.81 to 5.59 and 5.12.
- The host was slower than on 2026-12-19. The sweep with one worker took 27.5 s in both runs against 21.08 s
  then, and it has no split. Run alone just before the second benchmark, the build of commit c255bd6 took 25.8 s
  for the same one-worker sweep and the split build 22.4 s.
- The batch figures moved more between the two runs than the sweep's, up to 1.6 times for the direct batch at
  one process, so a ratio from one run holds to about that.
- The `.lib` route is still the expensive part of a batch deck, 6 to 8 times the sweep at every process count.
- Each job pays its own deck load, so a type of five corners cut into two jobs loads its deck twice. With 8
  workers that costs one deck load per type against the idle cores it fills.

## CI time

CI runs on a clean clone with an empty HOME, pinned to 2 cores with `taskset`. Every part below comes from the
file times of the clone, and each run was green with SIGNOFF PASS. Nothing else was started on the host during the
runs of e6e0e4e, 96e744b and 9f66775. During the run of 6a599ac a build, a full ctest and a cold calibration ran on
cores 2 to 5 and a build on cores 6 and 7.

| Part | e6e0e4e | 6a599ac | 96e744b | 9f66775 |
|---|---|---|---|---|
| Packages, build and extraction | 827 s | 790 s | 553 s | 423 s |
| `make test` | 332 s | 205 s | 196 s | 197 s |
| Main job, study and findings sample | 31 s | 33 s | 33 s | 31 s |
| Sign-off spec rows | 335 s | 326 s | 354 s | 349 s |
| Sign-off faults | 188 s | 140 s | 165 s | 155 s |
| Total | 1713 s | 1494 s | 1301 s | 1155 s |

- e6e0e4e is the kit descriptor with the via stacks, built RelWithDebInfo, with a run cache keyed on absolute
  paths, so that every integration case and every bench swept the corners cold.
- 6a599ac adds the path-free cache key, the benches on the main job's cache and the ctest fixture `main_job`.
- 96e744b builds at -O2 without debug information and with precompiled headers.
- 9f66775 builds the tests' own sources at -O0 and starts the four longest cases first.

The spec rows are bound by the `standin` bench, which replays the eight locked samples (about 300 s of the two
cores), so they barely moved. In 9f66775 the `recovery` bench started no worker, `sta` found its 4 runs and
`surface` 28 of its 40 in the main job's cache (the 20 corners and the 8 runs at the hidden points that the
study had made).

The build alone was also timed on 2 cores with `-j 2`, a clean build folder and ccache disabled. RelWithDebInfo
took 781 s and made an 89 MB `wirco`. The Release build at -O2 with precompiled headers took 479 s and made a
2.6 MB one, with 1.7 GB in `build/cmake`, nearly all of it the 15 precompiled headers. Both ran on cores 6 and 7
while other work ran on cores 2 to 5. Later, side by side on cores 2 and 3 and on cores 4 and 5, that build took
477 s and the same build with the tests' sources at -O0 took 370 s. The tests ran in 212 s and 217 s on those
builds, so -O0 costs the tests nothing that shows. Of the 302 s saved by the first change, dropping `-g` gave
about 236 s and the precompiled headers about 66 s (a Release build without them took 545 s).
