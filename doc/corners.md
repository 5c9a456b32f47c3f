# Corners, crossings and mismatch

CI runs every bench at the three locked corners of the specification (tt;
ss, 0 C, 1.71 V with high res and cap; ff, 85 C, 1.89 V with low res and
cap). The records below are made outside CI by make targets and are read on
the schematic, with outstage, ffetap and precharge extracted from their
layouts. They were run on commit d1bf91e (2026-12-20), after the stack was
widened; the figures of the narrower, schematic-only stack of commit 4ec1d95
are given where they differ.

## Crossed corners

`make crossed` runs each block's shortest bench at two crossings of the
specification's ranges, and the single-edge bench at the two skewed process
corners, which set P against N timing:

| Corner | Process | Supply | Temperature | res and cap |
|---|---|---|---|---|
| ss_cold_lowrc | ss | 1.71 V | 0 C | low |
| ff_hot_lowv_highrc | ff | 1.71 V | 85 C | high |
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |

VDDH is twice the supply at each corner. The benches are edge (pre-driver,
output stage and tap), loop (VL loop stability), startup (bias), vlmean (DAC
and VL loop accuracy, 16 codes with 3 mismatch samples), burst (wake-up with
the precharge and the sequencer, then data) and pd. The sequencer's own
benches have no analog corner and were not run here.

| Row | Limit | ss_cold_lowrc | ff_hot_lowv_highrc | sf | fs |
|---|---|---|---|---|---|
| stress_peak (burst) | <= 2.1 V | **2.134** | 1.869 | | |
| stress_settled (burst) | <= 1.98 V | **2.134** | 1.869 | | |
| wake (burst) | <= 100 ns | 77.64 | 77.51 | | |
| bit errors (burst) | 0 | 0 | 0 | | |
| pad_range (burst) | >= 0 V | **-0.093** | **-0.004** | | |
| junction_reverse (burst) | >= 0 V | **-0.083** | 0.007 | | |
| vl_error (vlmean) | <= 40 mV | 13.7 | 32.3 | | |
| pd_current | <= 10 uA | 1.95 | 4.39 | | |
| loop_stability | >= 45 deg | 53.5 | 56.4 | | |
| bias_startup | <= 20 ns | 5.30 | 3.81 | | |
| edge_stress_peak | <= 2.1 V | **2.136** | 1.867 | 2.072 | 2.020 |
| edge_stress_settled | <= 1.98 V | **2.136** | 1.867 | **2.072** | **1.992** |
| edge_pad_range | >= 0 V | **-0.051** | **-0.003** | **-0.024** | **-0.006** |
| edge_junction | >= 0 V | **-0.044** | 0.006 | **-0.018** | **-0.005** |
| edge_skew | <= 20 ps | 16.3 | 15.0 | 14.8 | 16.0 |
| edge_shifters | 0 | 0 | 0 | 0 | 0 |
| edge_carry_stress | <= 2.1 V | 1.988 | 2.067 | **2.127** | 2.099 |
| edge_well_forward | <= 0.4 V | 0.398 | 0.056 | 0.142 | 0.083 |

Bold figures miss their row. Each cell is the worst over the bench's runs at
that corner: codes 0 and 15, FFE off and on for the edge rows, and the three
mismatch samples for vlmean. The figures were read from
build/signoff/crossed/spec/values.csv and build/signoff/crossed_sf_fs/spec/values.csv.

What failed (`make crossed`, 26 min 55 s of wall time with a CI pass sharing
the machine):

- **Peak stress at ss with low res and cap.** The stress of M2 at the start
  of a rising pad edge after a lone zero reaches 2.136 V on the single-edge
  bench and 2.134 V on the burst bench at ss_cold_lowrc (2.19 and 2.18 V on
  commit 4ec1d95). It is the settled-stress problem of the locked corners (YP
  rises ahead of the pad while PC recovers through M2's gate capacitance),
  made worse where the PMOS is slow against the NMOS. At sf it now holds at
  2.072 V (2.145 V). Not mended; listed.
- **Carry-device stress at sf.** The hold and clamp devices on NC see up to
  2.127 V at sf (2.170 V), as at ff_hot on the locked corners; fs (2.099 V)
  and ff_hot_lowv_highrc (2.067 V) now hold. Not mended; listed.
- Settled stress, pad range and junction miss as they do at the locked
  corners, by larger amounts at ss with low res and cap. The well forward
  bias now holds everywhere (0.398 V at ss_cold_lowrc, 0.523 V before).

Mended: the GP against GN skew read 24.7 ps at ss_cold_lowrc before the gate
drivers' first stages were matched (doc/design_notes.md, "Hand-over and
power-down leakage at the crossed corners"); it is now 16.3 ps at worst.

## Mismatch

`make mismatch` runs 30 fixed-seed mismatch samples at tt of the single-edge
bench (FFE off) and of vlmean, each at codes 0 and 15 (14 min 55 s of wall
time with a CI pass sharing the machine). The figures were read from
build/signoff/mismatch/spec/values.csv, one value per sample (the worst the
sample printed).

| Figure | Limit | Code | Mean | Sigma | Least | Greatest | Samples outside |
|---|---|---|---|---|---|---|---|
| edge skew | <= 20 ps | 0 | 15.7 | 3.1 | 7.8 | 20.8 | 2 of 30 |
| edge skew | <= 20 ps | 15 | 13.6 | 3.0 | 5.5 | 18.5 | 0 of 30 |
| edge peak stress | <= 2.1 V | 0 | 2.025 | 0.022 | 1.988 | 2.063 | 0 of 30 |
| edge peak stress | <= 2.1 V | 15 | 1.973 | 0.015 | 1.945 | 1.997 | 0 of 30 |
| edge settled stress | <= 1.98 V | 0 | 2.020 | 0.025 | 1.981 | 2.063 | 30 of 30 |
| edge settled stress | <= 1.98 V | 15 | 1.973 | 0.015 | 1.945 | 1.997 | 12 of 30 |
| edge pad margin | >= 0 V | 0 | -0.022 | 0.013 | -0.056 | -0.008 | 30 of 30 |
| edge pad margin | >= 0 V | 15 | -0.0034 | 0.0001 | -0.0036 | -0.0031 | 30 of 30 |
| edge junction | >= 0 V | 0 | -0.016 | 0.011 | -0.045 | -0.003 | 30 of 30 |
| edge junction | >= 0 V | 15 | 0.689 | 0.022 | 0.636 | 0.725 | 0 of 30 |
| edge carry-device stress | <= 2.1 V | 0 | 2.048 | 0.008 | 2.029 | 2.062 | 0 of 30 |
| edge carry-device stress | <= 2.1 V | 15 | 2.111 | 0.009 | 2.091 | 2.127 | 26 of 30 |
| edge well forward bias | <= 0.4 V | 0 | 0.058 | 0.006 | 0.042 | 0.073 | 0 of 30 |
| edge well forward bias | <= 0.4 V | 15 | 0.116 | 0.009 | 0.092 | 0.129 | 0 of 30 |
| shifters out of state | 0 | 0 and 15 | 0 | 0 | 0 | 0 | 0 of 60 |
| vl_error (vlmean) | <= 40 mV | 0 | 13.9 | 2.4 | 11.7 | 20.0 | 0 of 30 |
| vl_error (vlmean) | <= 40 mV | 15 | 5.6 | 3.8 | 0.07 | 13.1 | 0 of 30 |

Every level shifter starts in its power-down state in every sample. The VL
error stays under half its limit.

What failed:

- **Skew.** The nominal skew at tt is 13 to 16 ps and mismatch spreads it by
  3 ps (one sigma), so 2 of 60 samples exceed 20 ps (20.8 ps at worst). On
  the narrower stack of commit 4ec1d95 it was 13 of 60. A first stage of 40 um
  instead of 32 um in gatedrv_hi centred the nominal skew at 6 to 8 ps at tt
  then (a check run of the single-edge bench at the seven corners), but the
  pad left its rails by 50 mV instead of 8 mV at tt and the junction was
  forward-biased by 90 mV at ss_cold: GP leading GN on rising pad edges holds
  the pad against the carry feed-through. It was not taken, and the skew
  under mismatch is listed.
- **Carry-device stress at code 15.** 26 of 30 samples exceed 2.1 V (2.127 V
  at worst), as the nominal does at tt (2.110 V).
- The settled stress, pad margin and junction miss in most samples as they do
  nominally. The peak stress holds in every sample (2.063 V at worst; on
  commit 4ec1d95 10 of 30 exceeded 2.1 V).
