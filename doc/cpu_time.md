# Simulation time

We measured the time of every bench run in the CI run of commit b001f29 on a
clean clone with an empty HOME (2026-12-20, 8 cores, one ngspice thread a run,
schematic netlists). Each ngspice run is single-threaded, so its wall time from
deck to last output (the run folder's run.sp to its run.log) stands for its CPU
time. Eight runs shared the machine at once, so these figures are somewhat
above those of an unloaded core.

| Bench | Runs a pass | Seconds a run | Seconds a pass |
|---|---|---|---|
| vlmean (16 codes, 3 mismatch samples, 3 corners) | 144 | 34 (mean), 46 (max) | 4,956 |
| burst | 6 | 254 to 278 | 1,603 |
| prbs, 2.5 Gb/s | 3 | 263 to 296 | 851 |
| prbs, 4 Gb/s | 3 | 160 to 198 | 530 |
| prbs_ffe, EQP = EQN = 15 | 6 | 221 to 254 | 1,430 |
| pd | 1 | 215 | 215 |
| seqflow (the kit's stock flow) | 1 | 160 | 160 |
| edge | 12 | 8 to 14 | 124 |
| startup | 3 | 15 to 19 | 52 |
| loop (AC) | 9 | 2 to 4 | 28 |
| seqbench (Icarus) | 1 | 19 | 19 |

The whole `.ci/run` took 23 minutes 28 seconds of wall time and 156
CPU-minutes (`time`: real 23m28.4s, user 156m24s), of which `signoff run`'s
spec stage took 1,369 s. That is under the 40-minute ceiling with every row,
code, mismatch sample and corner of the configuration in. vlmean is still the
largest share (about 45% of the bench seconds), then burst and the two PRBS
benches.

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
| `make crossed` | 17 min 40 s | 8 parallel runs; vlmean's 96 runs are the largest share |
| `make mismatch` | 11 min 12 s | 124 runs, 8 parallel |
| `make edge_records` | about 23 min | 2 parallel runs |
| `make burst_records` | 43 min 30 s | 3 parallel runs; static_midnode alone takes 1,147 s |

