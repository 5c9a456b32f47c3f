# Corners, crossings and mismatch

CI runs every bench at the three locked corners of the specification (tt;
ss, 0 C, 1.71 V with high res and cap; ff, 85 C, 1.89 V with low res and
cap). The records below are made outside CI by make targets and are read on
the schematic. They were run on commit 4ec1d95 (2026-12-20), before the output
stage, the tap and the precharge were drawn and the stack was widened
(commit 0bc935a), and have not been run again since.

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
| stress_peak (burst) | <= 2.1 V | **2.176** | 1.861 | | |
| stress_settled (burst) | <= 1.98 V | **2.176** | 1.861 | | |
| wake (burst) | <= 100 ns | 77.64 | 77.52 | | |
| bit errors (burst) | 0 | 0 | 0 | | |
| pad_range (burst) | >= 0 V | **-0.098** | **-0.004** | | |
| junction_reverse (burst) | >= 0 V | **-0.087** | 0.007 | | |
| vl_error (vlmean) | <= 40 mV | 9.5 | 25.5 | | |
| pd_current | <= 10 uA | 1.95 | 4.39 | | |
| loop_stability | >= 45 deg | 53.0 | 56.5 | | |
| bias_startup | <= 20 ns | 5.28 | 3.80 | | |
| edge_stress_peak | <= 2.1 V | **2.191** | 1.863 | **2.145** | 2.047 |
| edge_stress_settled | <= 1.98 V | **2.191** | 1.863 | **2.145** | **2.047** |
| edge_pad_range | >= 0 V | **-0.061** | **-0.003** | **-0.014** | **-0.003** |
| edge_junction | >= 0 V | **-0.059** | 0.006 | **-0.011** | 0.002 |
| edge_skew | <= 20 ps | 19.2 | 18.0 | 17.4 | 18.2 |
| edge_shifters | 0 | 0 | 0 | 0 | 0 |
| edge_carry_stress | <= 2.1 V | 2.012 | **2.102** | **2.170** | **2.137** |
| edge_well_forward | <= 0.4 V | **0.523** | 0.066 | 0.218 | 0.163 |

Bold figures miss their row. Each cell is the worst over the bench's runs at
that corner: codes 0 and 15, FFE off and on for the edge rows, and the three
mismatch samples for vlmean. The figures were read from
build/signoff/crossed/spec/values.csv and build/signoff/crossed_sf_fs/spec/values.csv.

What failed:

- **Peak stress at ss with low res and cap, and at sf.** The stress of M2 at
  the start of a rising pad edge after a lone zero reaches 2.19 V on the
  single-edge bench and 2.18 V on the burst bench at ss_cold_lowrc, and 2.15 V
  at sf. It is the settled-stress problem of the locked corners (YP rises
  ahead of the pad while PC recovers through M2's gate capacitance), made
  worse where the PMOS is slow against the NMOS. Not mended; listed.
- **Carry-device stress at sf, fs and ff_hot_lowv_highrc.** The hold and
  clamp devices on NC see up to 2.17 V at sf, as at ff_hot on the locked
  corners. Not mended; listed.
- Settled stress, pad range, junction and well forward bias miss as they do
  at the locked corners, by larger amounts at ss with low res and cap.

Mended: the GP against GN skew read 24.7 ps at ss_cold_lowrc before the gate
drivers' first stages were matched (doc/design_notes.md, "Hand-over and
power-down leakage at the crossed corners"); it is now 19.2 ps at worst.

## Mismatch

`make mismatch` runs 30 fixed-seed mismatch samples at tt of the single-edge
bench (FFE off) and of vlmean, each at codes 0 and 15, on the same commit.
The figures were read from build/signoff/mismatch/spec/values.csv, one value
per sample (the worst the sample printed).

| Figure | Limit | Code | Mean | Sigma | Least | Greatest | Samples outside |
|---|---|---|---|---|---|---|---|
| edge skew | <= 20 ps | 0 | 18.7 | 3.0 | 10.6 | 23.4 | 9 of 30 |
| edge skew | <= 20 ps | 15 | 16.7 | 2.9 | 9.7 | 21.3 | 4 of 30 |
| edge peak stress | <= 2.1 V | 0 | 2.083 | 0.037 | 2.011 | 2.145 | 10 of 30 |
| edge peak stress | <= 2.1 V | 15 | 1.954 | 0.014 | 1.924 | 1.980 | 0 of 30 |
| edge settled stress | <= 1.98 V | 0 | 2.082 | 0.037 | 2.011 | 2.145 | 30 of 30 |
| edge settled stress | <= 1.98 V | 15 | 1.954 | 0.014 | 1.924 | 1.980 | 0 of 30 |
| edge pad margin | >= 0 V | 0 | -0.014 | 0.013 | -0.047 | -0.003 | 30 of 30 |
| edge pad margin | >= 0 V | 15 | -0.0035 | 0.0001 | -0.0037 | -0.0032 | 30 of 30 |
| edge junction | >= 0 V | 0 | -0.009 | 0.013 | -0.041 | 0.002 | 22 of 30 |
| edge junction | >= 0 V | 15 | 0.702 | 0.020 | 0.661 | 0.733 | 0 of 30 |
| edge carry-device stress | <= 2.1 V | 0 | 2.092 | 0.008 | 2.069 | 2.105 | 8 of 30 |
| edge carry-device stress | <= 2.1 V | 15 | 2.151 | 0.009 | 2.132 | 2.165 | 30 of 30 |
| edge well forward bias | <= 0.4 V | 0 | 0.060 | 0.004 | 0.051 | 0.068 | 0 of 30 |
| edge well forward bias | <= 0.4 V | 15 | 0.199 | 0.028 | 0.144 | 0.244 | 0 of 30 |
| shifters out of state | 0 | 0 and 15 | 0 | 0 | 0 | 0 | 0 of 60 |
| vl_error (vlmean) | <= 40 mV | 0 | 10.5 | 1.7 | 9.0 | 16.4 | 0 of 30 |
| vl_error (vlmean) | <= 40 mV | 15 | 5.6 | 4.3 | 0.06 | 19.9 | 0 of 30 |

Every level shifter starts in its power-down state in every sample. The VL
error stays under half its limit.

What failed:

- **Skew.** The nominal skew at tt is 15 to 18 ps and mismatch spreads it by
  3 ps (one sigma), so 13 of 60 samples exceed 20 ps. A first stage of 40 um
  instead of 32 um in gatedrv_hi centres the nominal skew at 6 to 8 ps at tt
  (a check run of the single-edge bench at the seven corners), but the pad
  then leaves its rails by 50 mV instead of 8 mV at tt and the junction is
  forward-biased by 90 mV at ss_cold: GP leading GN on rising pad edges holds
  the pad against the carry feed-through. It was not taken, and the skew
  under mismatch is listed.
- **Peak stress at code 0.** 10 of 30 samples exceed 2.1 V (2.145 V at worst);
  the nominal is 2.09 V. Listed with the settled-stress problem.
- The settled stress, pad margin, junction and carry-device stress miss in
  most samples as they do nominally.
