# Stand-in measurements

We have no silicon, so the measured CSVs are Monte Carlo stand-ins made at two hidden points, outside at (C, R) = (1.20, 0.60) and inside at (1.03, 0.95) (`tests/cases/standin/hidden_points.toml`). Only the generator, the recovery bench, the surface check and the study read that file.

## Generator

`make standin` (`wirco standin`) runs samples 0 to 99 and is the only target that writes the stand-ins. Sample n is one batch ngspice deck made from `decks/standin.sp`:

- the kit's combined model library, section `tt_mm`, which sets `MC_MM_SWITCH=1` and so draws a mismatch value for every device, with `.option seed` set to 1000 + n
- eight oscillators, the four types at both points, each a subcircuit `rosc_typeN_POINT` whose wire elements hold the nominal value times the point's scale
- one enable ramp, which reaches each oscillator through a VCVS of its own (`e_typeN_POINT`)

A `.control` loop runs the oscillators one at a time. It sets the VCVS gain of the oscillator under test to 1 and every other to 0, saves only that oscillator's probe, and runs one `tran` with the engine's step rule for the oscillator's own element values (the Elmore estimate over 200). The stop time is 1.5 times the estimate times 12 periods, because the estimate runs up to 40 % short for the long wires. Ten trig/targ measures then give the periods between rising crossings 1 to 11 of 0.9 V, and `destroy all` and `delete all` clear the plot and the save list before the next oscillator. All eight oscillators share one mismatch draw, as four oscillators on one die would.

Every sample runs as a job of the worker pool, at most one per core, with the deck and a `.spiceinit` holding `set num_threads=1` in `build/wirco/standin/all/decks/N/`. ngspice reads `.spiceinit` from the folder it starts in, so the pool starts each job there. The log goes to `build/wirco/standin/all/runs/N/worker.log`.

wirco reads the ten periods from the log and passes them through the engine's own period meter (three start-up periods, a window of five within 50 ppm, here at most ten periods). The stand-in period is therefore the mean over the same crossings that the engine would average. A log line that reports an error, a warning, a failed measure or an unknown element fails the sample, and so does a period that is missing, repeated or not a positive time. A failed sample fails the command, which writes nothing.

The command writes:

| File | Content |
|---|---|
| `tests/cases/standin/samples.csv` | sample, seed, type, point, period in ps (six decimals) and the step in ps, 800 rows |
| `tests/cases/standin/outside.csv`, `inside.csv` | the median of every type over the 100 samples at that point, as a measured CSV |

Each file begins with comment lines that name the command. The medians are taken from `samples.csv` as written, so `wirco calibrate --samples` finds them again.

## Second simulation

With the `tt` section in place of `tt_mm`, the same deck is a second simulation of the engine's nominal-device runs at the hidden points. `StandinCommand.NominalSectionMatchesTheEngine` runs sample 0 that way (`wirco standin-sample --sample 0 --section tt`) and holds every oscillator to the committed `outside_nominal.csv` and `inside_nominal.csv` within 0.01 %. On this host the eight periods agreed to within 1e-7 of the engine's, for example type I at the outside point with 622.43172 ps against 622.4317 ps.

## Replay

The bench `standin` (`wirco standin-replay`) reruns samples 0, 14, 28, 42, 57, 71, 85 and 99 and prints `replay_pct`, the worst of abs(replayed / committed - 1) x 100 over their 64 periods, each replayed period rounded to six decimals as `samples.csv` holds it. Row `standin_replay` bounds it at 0.0001 %. A committed file that cannot be read, or one that lacks a replay sample, fails before any run.

## Cost

The disabled oscillators stay in the circuit, so every transient evaluates the devices of all eight rings. Sample 0 with the `tt` section took 93.6 s of CPU on one core of this host (the run above), while the engine runs one oscillator's transient in 0.7 s to 1.1 s (`make sweep`). Each ngspice process held 365 MB.

The committed set was made on 2026-12-20 from 00:02 to 00:34 UTC: `wirco standin --jobs 7` took 31.5 min on the 8-core host, which other builds and tests shared for part of the time, with 12042 s of CPU in all (120 s a sample). The architecture's budget is 15 min on 8 cores at about 32 CPU-s a sample, so the set misses it. The locked pending list has no row for a budget, so the miss is recorded here and not in `signoff/pending`.
