# Simulation time

We measured the time of every bench run in `make signoff` on commit d232c2d in
the working tree (2026-12-21, 8 cores, one ngspice thread a run), with
outstage, ffetap and precharge extracted from their layouts and every other
block from its schematic. Each ngspice run is single-threaded, so its wall
time from deck to last output (the run folder's run.sp to its post.log or
run.log, and a command bench's command.log.cmd to its command.log) stands for
its CPU time. Eight runs shared the machine at once, so these figures are
somewhat above those of an unloaded core.

| Bench | Runs a pass | Seconds a run | Seconds a pass |
|---|---|---|---|
| vlmean (16 codes, 3 mismatch samples, 3 corners) | 144 | 37 (mean), 49 (max) | 5,267 |
| prbs_ffe, EQP = EQN = 15 | 6 | 215 to 241 | 1,363 |
| burst | 6 | 193 to 254 | 1,321 |
| prbs, 2.5 and 4 Gb/s | 6 | 183 to 232 | 1,249 |
| model (edge, noise and PRBS7 runs, and the model) | 3 | 266 to 311 | 865 |
| pd | 1 | 241 | 241 |
| seqflow (stock flow, timing and gate-level simulation) | 1 | 168 | 168 |
| edge | 12 | 11 to 17 | 152 |
| startup, with the FFE tap on VBN (CI run of commit e464ede) | 3 | 23 to 36 | 87 |
| loop (AC) | 9 | 3 to 5 | 31 |
| seqbench | 1 | 25 | 25 |

The spec stage of signoff/medring.toml took 1,413 s of wall time and its three
planted faults 39 s, the loop bench alone at every corner for the VL
capacitor and the seqbench for the logic fault. The three configurations of
the drawn blocks took about 30 s each: Magic's and KLayout's DRC about 10 s,
LVS and extraction a few seconds, their one-row benches a few seconds, the
output stage's with its resistance extracted about 12 s, and the layout fault
of the output stage 5 s. The whole `make signoff` took 24 minutes 48 seconds of
wall time, and its runs add up to about 180 CPU-minutes, under the 40-minute ceiling with every
row, code, mismatch sample and corner of the configuration in.

A clean-clone `.ci/run` of commit e464ede with an empty HOME, which also
runs pytest, took 30 minutes 11 seconds of wall time and 211 CPU-minutes
(`time`: real 30m10.9s, user 210m51s). Its spec stage of medring took
1,670 s, and it read every figure of the README's tables as the run above
had, apart from the bias start-up, whose bench now also loads VBN with the FFE
tap.

Magic's netlists as written, one instance per finger, took a vlmean run from
34 s to about 90 s and a burst run from 260 s to about 640 s in a check run,
which would have taken a pass well past 40 minutes, so `make extracted` merges
each device's fingers into one instance.

What made the pass shorter than in the first landing (72 minutes of wall time
for commit 8903bc6): vlmean uses the KLU solver, starts its window 40 ns after
an operating point taken with the loop on instead of a wake-up from zero, and
drives its PRBS7 from a PWL source; the PRBS and burst decks run with a 50 ps
print step and a 100 ps largest step; every deck sets one ngspice thread. The
model bench keeps its noise run on the default solver, since KLU breaks
.noise.

## Recorded runs outside CI

These make targets are not part of a CI pass. Their wall times on 2026-12-20,
with other work sharing the machine:

| Target | Wall time | Notes |
|---|---|---|
| `make crossed` | 26 min 55 s | 8 parallel runs, on commit d1bf91e with a CI pass sharing the machine (17 min 40 s on commit 4ec1d95); vlmean's 96 runs are the largest share |
| `make mismatch` | 14 min 55 s | 124 runs, 8 parallel, on commit d1bf91e with a CI pass sharing the machine (11 min 12 s on commit 4ec1d95) |
| `make edge_records` | about 23 min | 2 parallel runs |
| `make burst_records` | 43 min 30 s | 3 parallel runs; static_midnode alone takes 1,147 s |

