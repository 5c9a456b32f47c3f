# Simulation time

We measured the time of every bench run in the CI run of commit 5025b06 on a
clean clone with an empty HOME (2026-12-20, 8 cores, one ngspice thread a run,
schematic netlists). Each ngspice run is single-threaded, so its wall time from
deck to last output (the run folder's run.sp to its run.log) stands for its CPU
time. Eight runs shared the machine at once, so these figures are somewhat
above those of an unloaded core.

| Bench | Runs a pass | Seconds a run | Seconds a pass |
|---|---|---|---|
| vlmean (16 codes, 3 mismatch samples, 3 corners) | 144 | 33 (mean), 47 (max) | 4,786 |
| burst | 6 | 242 to 330 | 1,797 |
| prbs, 2.5 Gb/s | 3 | 297 to 344 | 972 |
| prbs, 4 Gb/s | 3 | 165 to 212 | 574 |
| prbs_ffe, EQP = EQN = 15 | 6 | 180 to 249 | 1,271 |
| pd | 1 | 228 | 228 |
| seqflow (the kit's stock flow) | 1 | 187 | 187 |
| edge | 12 | 9 to 12 | 125 |
| startup | 3 | 14 to 16 | 41 |
| loop (AC) | 9 | 2 to 5 | 26 |
| seqbench (Icarus) | 1 | 17 | 17 |

The whole `.ci/run` took 23 minutes 9 seconds of wall time and 162 CPU-minutes
(`time`: real 23m8.7s, user 161m39s), of which `signoff run`'s spec stage took
1,342 s. That is under the 40-minute ceiling with every row, code, mismatch
sample and corner of the configuration in. vlmean is still the largest share
(about 48% of the bench seconds), then burst and the two PRBS benches.

What made the pass shorter than in the first landing (72 minutes of wall time
for commit 8903bc6): vlmean uses the KLU solver, starts its window 40 ns after
an operating point taken with the loop on instead of a wake-up from zero, and
drives its PRBS7 from a PWL source; the PRBS and burst decks run with a 50 ps
print step and a 100 ps largest step; every deck sets one ngspice thread.
