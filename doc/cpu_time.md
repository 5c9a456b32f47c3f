# Simulation time

We measured the time of every bench run in the CI run of commit 0bc935a on a
clean clone with an empty HOME (2026-12-20, 8 cores, one ngspice thread a run),
with outstage, ffetap and precharge extracted from their layouts and every
other block from its schematic. Each ngspice run is single-threaded, so its
wall time from deck to last output (the run folder's run.sp to its run.log)
stands for its CPU time. Eight runs shared the machine at once, so these
figures are somewhat above those of an unloaded core.

| Bench | Runs a pass | Seconds a run | Seconds a pass |
|---|---|---|---|
| vlmean (16 codes, 3 mismatch samples, 3 corners) | 144 | 42 (mean), 52 (max) | 6,107 |
| burst | 6 | 285 to 327 | 1,854 |
| prbs_ffe, EQP = EQN = 15 | 6 | 229 to 272 | 1,523 |
| prbs, 2.5 Gb/s | 3 | 313 to 349 | 996 |
| prbs, 4 Gb/s | 3 | 198 to 231 | 651 |
| pd | 1 | 265 | 265 |
| edge | 12 | 13 to 17 | 176 |
| startup | 3 | 21 | 62 |
| loop (AC) | 9 | 3 to 5 | 36 |

The three configurations of the drawn blocks (signoff/outstage.toml,
signoff/ffetap.toml, signoff/precharge.toml) took about 30 s each: Magic's and
KLayout's DRC about 10 s, LVS and extraction a few seconds, their one-row
benches (operating points at three corners) a few seconds, the output
stage's with its resistance extracted about 20 s, and the layout fault of the
output stage 5 s.

The whole `.ci/run` took 29 minutes 6 seconds of wall time and 195
CPU-minutes (`time`: real 29m6.5s, user 195m25s), of which `signoff run`'s
spec stage of medring took 1,626 s. That is under the 40-minute ceiling with
every row, code, mismatch sample and corner of the configuration in. The
schematic-only pass of commit b001f29 took 23 minutes 28 seconds and 156
CPU-minutes; the difference is the extracted wiring capacitance and the
dummy devices of the drawn blocks. Magic's
netlists as written, one instance per finger, took a vlmean run from 34 s to
about 90 s and a burst run from 260 s to about 640 s in a check run, which
would have taken a pass well past 40 minutes, so `make extracted` merges each
device's fingers into one instance.

What made the pass shorter than in the first landing (72 minutes of wall time
for commit 8903bc6): vlmean uses the KLU solver, starts its window 40 ns after
an operating point taken with the loop on instead of a wake-up from zero, and
drives its PRBS7 from a PWL source; the PRBS and burst decks run with a 50 ps
print step and a 100 ps largest step; every deck sets one ngspice thread.

## Recorded runs outside CI

These make targets are not part of a CI pass. Their wall times on 2026-12-20,
with other work sharing the machine:

| Target | Wall time | Notes |
|---|---|---|
| `make crossed` | 26 min 55 s | 8 parallel runs, on commit d1bf91e with a CI pass sharing the machine (17 min 40 s on commit 4ec1d95); vlmean's 96 runs are the largest share |
| `make mismatch` | 14 min 55 s | 124 runs, 8 parallel, on commit d1bf91e with a CI pass sharing the machine (11 min 12 s on commit 4ec1d95) |
| `make edge_records` | about 23 min | 2 parallel runs |
| `make burst_records` | 43 min 30 s | 3 parallel runs; static_midnode alone takes 1,147 s |

