# Simulation time

We measured the time of every bench run in the CI run of commit 8903bc6 on a
clean clone (2026-12-20, 8 cores, one ngspice thread a run, schematic
netlists). Each run is single-threaded, so its wall time from deck to last
output stands for its CPU time. The machine carried eight runs at once plus
about two more processes, so these figures are somewhat above those of an
unloaded core.

| Bench | Runs a pass | Simulated a run (ns) | Seconds a run | CPU-s per ns | Seconds a pass |
|---|---|---|---|---|---|
| vlmean | 144 | 101.6 | 199 (mean), 288 (max) | 2.0 | 28,600 |
| burst | 6 | 217.5 | 380 to 514 | 1.9 | 2,500 |
| prbs, 2.5 Gb/s | 3 | 123.6 | 308 to 341 | 2.7 | 980 |
| prbs, 4 Gb/s | 3 | 85.5 | 265 to 296 | 3.3 | 840 |
| startup | 3 | 60 | 15 | 0.3 | 46 |
| loop (AC) | 9 | | 3 | | 28 |
| pd | 1 | 100 | 4 | | 4 |

The whole `.ci/run` took 72 minutes of wall time (456 CPU-minutes), nearly all
of it in `signoff run`, with about two other processes on the machine. vlmean is
88% of the CPU time. The CI run of commit f02e6aa, which adds the sequencer's
bench (about 30 s) and flow (about 160 s) and had the machine to itself, took
64 minutes (478 CPU-minutes).

The plan's estimate was 0.5 CPU-s per simulated nanosecond. The transistor core
runs four to six times slower: the pre-driver, input buffer, DAC tap trees and
precharge make about 420 devices, each evaluated at every time point, and the
staggered edges of the pre-driver stages need a time point every 5 to 15 ps
through each UI. A print step of 50 ps (ngspice caps its step at the print step)
and a relative tolerance of 0.3% in vlmean alone halved the first figures.
A pass is over the 30-minute target and the 60-minute ceiling, and stands on the
pending list. The vlmean window already starts at 50 ns instead of 100 ns, where
a trial at tt and code 4 read a mean within about 0.3 mV of the one from 100 ns.
