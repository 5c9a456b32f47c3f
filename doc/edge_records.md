# Single-edge records

The cascode gates of the output stage are carried by a fixed charge. K falls
with GP on a rising pad edge and pushes PC down through CC, and J rises with GN
on a falling pad edge and pushes NC up through CN (doc/transmit_scheme.md). The
FFE tap pulls YP toward DVDD during a repeated one and XN toward DVDD during a
repeated zero, with the P-leg current returning into DVDD. When DRV_EN falls the
stage goes to its one state, with the pad at VDDH. These records move the kick
against the main gate, sweep the tap weight, place a data edge about DRV_EN
falling and take the DVDD current at full tap weight, each time with the
single-edge bench's figures.

Every figure is from the schematic of commit 4ec1d95, simulated on 2026-12-20
with the make targets named below, before the drawn blocks and the wider stack
of commit 0bc935a; they have not been run again since. The rows of benches/runs/edge_records.toml
are stretch rows, so they print their verdict and gate nothing. In the tables a bold figure misses its limit: peak stress
2.1 V, stress from 100 ps after each edge onset 1.98 V, pad margin and junction
bias 0 V, well forward bias 0.4 V, carry devices 2.1 V, skew 20 ps.

## Benches

The decks are built on the single-edge bench, whose parts are now include
files that edge.sp and these decks share:

| File | Contents |
|---|---|
| benches/edge_pattern.inc | data pattern 0 1111 0000 1 0 1 000 and the rise of DRV_EN |
| benches/edge_setup.inc | supplies, static pins and enables, medring_core and the ring |
| benches/edge_save.inc | saved nodes |
| benches/edge_wave_save.inc | pre-driver nodes that the stress figures read |
| benches/edge_run.inc | the transient and the figures that ngspice measures: shifter states, skew, hold release, fall time and lone zero |
| benches/edge_wave.inc | wave.dat and meta.txt for `python3 python/medring/post.py edge` |
| benches/edge_stress.inc | device stress, carry-device stress and well forward bias against time, for edge_powerdown.sp |
| benches/edge_kick.inc | kick-node crossings against the main gate |

The stress, pad, junction, carry-device, well and pre-driver figures of
edge.sp, edge_kick.sp and edge_kick_early.sp come from python/medring/post.py,
which reads the waveforms that edge_wave.inc writes. Its onsets follow the
deck's rule and add the first edge after DRV_EN rises, so that the 100 ps after
it are left out of the settled figures too. edge_powerdown.sp still measures
its figures in ngspice.

edge.sp prints exactly the same figures as before the split. We ran the
original deck and the new one at tt, codes 0 and 15, EQ 0 and 15, and every
one of the 16 `name = value` lines that each of the four runs prints was
identical (`signoff sim signoff/medring.toml edge --corner tt` against the
original deck, 2026-12-20, schematic of commit 4ec1d95). The kick deck's
nominal run is the same circuit with zero-valued capacitors added, and it
differs from edge.sp by up to 7 mV in a stress figure and 0.5 ps in a time,
which is the simulator's time-step noise.

| Deck | Bench | Sweep at tt, ss_cold and ff_hot | Make target |
|---|---|---|---|
| benches/edge_kick.sp | kick | kick_late 0, 1, 2, codes 0 and 15, EQ 0 | kick_sweep |
| benches/edge_kick_early.sp | kick_early | kick_early 1, 2, codes 0 and 15, EQ 0 | kick_sweep |
| benches/edge_deemphasis.sp | deemphasis | codes 0, 4, 8, 15, EQ 0, 1, 2, 4, 8, 15 | deemphasis |
| benches/edge_powerdown.sp | powerdown | edge_ps -300 to 300 in steps of 50, data_rise 0 and 1, codes 0 and 15 | powerdown_sweep |
| benches/edge_dvdd.sp | dvdd | codes 0 and 15, EQ 0 and 15 | dvdd_current |

`make edge_records` runs all four targets. Each target runs `signoff sim` on
benches/runs/edge_records.toml into build/signoff/edgerec_* and prints its table
with python/medring/edge_records.py, which generated every table below.

## Kick timing

The kick was moved with kit devices only:

- Late: MIM capacitors from K to DVDD (30 x 30 um a unit) and from J to VSS
  (22 x 22 um a unit), one or two units (kick_late). Zero units is the nominal
  circuit. The capacitors are top-level elements on the flattened nodes
  xcore.xpre.xph.k and xcore.xpre.xpl.j. ngspice connects them to the kick
  nodes: the crossings of K and J themselves move by the shifts below, and the
  operating point needs no more steps than that of edge.sp.
- Early, step 1: each kick inverter four times as wide, with three times the
  widths of MPK, MNK, MPJ and MNJ in parallel (same device types).
- Early, step 2: step 1 together with MIM capacitors on GP (20 x 20 um, to
  DVDD) and GN (16 x 16 um, to VSS), so that the main gates lag.

The shift is the kick node's midpoint crossing minus the main gate's on the
first carry edge of each side (K against GP on the first rising pad edge, J
against GN on the first falling one), less the same difference in the nominal
run at that corner and code. Positive is late. A missed kick is a carry edge,
of the six, on which the kick node does not reach its midpoint within half a UI
of the main gate's crossing. The FFE is off.

`make kick_sweep`, 2026-12-20, schematic:

| Corner | Code | Kick | PC shift (ps) | NC shift (ps) | Missed kicks | Peak (V) | Settled (V) | Pad margin (mV) | Junction (V) | Well forward (V) | Carry devices (V) | Skew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | early 2 | -67.9 | -55.7 | 0 | **2.250** | **2.206** | **-39.5** | **-0.034** | 0.098 | **2.261** | **40.7** |
| tt | 0 | early 1 | -17.1 | -15.0 | 0 | **2.252** | **2.252** | **-15.4** | **-0.013** | 0.112 | **2.187** | 17.2 |
| tt | 0 | nominal | 0.0 | 0.0 | 0 | 2.093 | **2.093** | **-8.0** | **-0.003** | 0.046 | 2.094 | 17.4 |
| tt | 0 | late 1 | 33.8 | 26.1 | 0 | **2.480** | **2.480** | **-34.6** | **-0.028** | 0.026 | 1.976 | **20.1** |
| tt | 0 | late 2 | 54.0 | 48.0 | 0 | **2.629** | **2.629** | **-41.1** | **-0.025** | 0.037 | 1.935 | 20.0 |
| tt | 15 | early 2 | -67.7 | -55.3 | 0 | **2.130** | **2.070** | **-2.4** | 0.695 | 0.111 | **2.322** | **43.0** |
| tt | 15 | early 1 | -17.2 | -14.1 | 0 | 1.907 | 1.907 | **-2.4** | 0.687 | 0.178 | **2.279** | 13.4 |
| tt | 15 | nominal | 0.0 | 0.0 | 0 | 1.933 | 1.933 | **-3.6** | 0.709 | 0.178 | **2.151** | 15.0 |
| tt | 15 | late 1 | 34.3 | 25.3 | 0 | 1.942 | 1.942 | **-3.6** | 0.700 | 0.087 | 2.000 | 18.1 |
| tt | 15 | late 2 | 54.4 | 47.2 | 0 | 1.941 | 1.941 | **-3.6** | 0.707 | 0.097 | 1.943 | 18.4 |
| ss_cold | 0 | early 2 | -85.4 | -71.5 | 0 | **2.361** | **2.309** | **-51.2** | **-0.048** | 0.102 | **2.170** | **57.6** |
| ss_cold | 0 | early 1 | -19.2 | -15.2 | 0 | **2.168** | **2.168** | **-67.4** | **-0.060** | 0.104 | **2.116** | 14.8 |
| ss_cold | 0 | nominal | 0.0 | 0.0 | 0 | 2.023 | **2.023** | **-40.7** | **-0.037** | 0.043 | 2.003 | 18.0 |
| ss_cold | 0 | late 1 | 41.2 | 37.8 | 0 | **2.428** | **2.428** | **-68.7** | **-0.063** | 0.036 | 1.871 | **20.5** |
| ss_cold | 0 | late 2 | 65.7 | 69.6 | 1 | **2.560** | **2.560** | **-64.9** | **-0.050** | 0.043 | 1.841 | **21.3** |
| ss_cold | 15 | early 2 | -85.2 | -71.6 | 0 | 1.891 | 1.823 | **-3.1** | 0.703 | 0.230 | **2.225** | **62.1** |
| ss_cold | 15 | early 1 | -19.5 | -14.8 | 0 | 1.822 | 1.822 | **-3.1** | 0.649 | **0.498** | **2.190** | 10.2 |
| ss_cold | 15 | nominal | 0.0 | 0.0 | 0 | 1.886 | 1.886 | **-4.9** | 0.696 | **0.505** | 2.047 | 14.8 |
| ss_cold | 15 | late 1 | 40.9 | 36.8 | 0 | 1.876 | 1.876 | **-4.9** | 0.725 | 0.199 | 1.893 | 17.6 |
| ss_cold | 15 | late 2 | 65.2 | 69.1 | 1 | 1.877 | 1.877 | **-4.9** | 0.735 | 0.220 | 1.847 | 17.8 |
| ff_hot | 0 | early 2 | -56.7 | -45.0 | 0 | **2.172** | **2.172** | **-1.6** | 0.006 | 0.147 | **2.371** | **27.2** |
| ff_hot | 0 | early 1 | -17.5 | -13.6 | 0 | **2.232** | **2.232** | **-1.6** | 0.005 | 0.145 | **2.256** | 15.9 |
| ff_hot | 0 | nominal | 0.0 | 0.0 | 0 | 2.087 | **2.087** | **-2.2** | 0.005 | 0.074 | **2.168** | 16.5 |
| ff_hot | 0 | late 1 | 28.4 | 32.6 | 0 | **2.475** | **2.475** | **-2.2** | 0.005 | 0.029 | 2.085 | 19.2 |
| ff_hot | 0 | late 2 | 46.7 | 58.1 | 1 | **2.616** | **2.616** | **-2.2** | 0.005 | 0.032 | 2.044 | 19.4 |
| ff_hot | 15 | early 2 | -56.5 | -43.9 | 0 | **2.143** | **2.099** | **-1.6** | 0.714 | 0.116 | **2.412** | **29.9** |
| ff_hot | 15 | early 1 | -17.3 | -11.8 | 0 | 2.014 | **2.014** | **-1.6** | 0.705 | 0.161 | **2.351** | 13.5 |
| ff_hot | 15 | nominal | 0.0 | 0.0 | 0 | 2.007 | **2.007** | **-2.2** | 0.712 | 0.081 | **2.256** | 14.9 |
| ff_hot | 15 | late 1 | 28.9 | 31.4 | 0 | 2.049 | **2.049** | **-2.4** | 0.706 | 0.079 | **2.113** | 17.3 |
| ff_hot | 15 | late 2 | 47.2 | 57.8 | 1 | 2.041 | **2.041** | **-2.5** | 0.706 | 0.082 | 2.054 | 17.5 |

What we see:

- Two late units move the kick by at least 40 ps on both sides at every corner
  (46.7 to 65.7 ps on the PC side, 47.2 to 69.6 ps on the NC side). One unit
  reaches 28.4 to 41.2 ps and 25.3 to 37.8 ps.
- With two late units at ss_cold and ff_hot, K does not return far enough
  during the lone zero to reach its midpoint on the next rising edge (one
  missed kick). The capacitor slows K's return through MPK, which is about half
  as strong as MNK, far more than the kick itself.
- Late kicks raise the peak stress at code 0 above the 2.1 V limit at every
  corner (2.43 to 2.48 V with one unit, 2.56 to 2.63 V with two,
  2.02 to 2.09 V nominal). It is M2: with the kick late, M1 lifts YP
  before PC has been carried down. A check run
  of the same deck with each device's peak printed (tt, code 0, two units) gave
  M2 2.63 V, M3 2.24 V and every other stack, keeper and tap device 1.89 V or
  less. Code 15 moves little, and late kicks lower the carry-device stress.
- Widening the kick inverters alone moves the kick early by only 17.1 to 19.5 ps
  (PC) and 11.8 to 15.2 ps (NC), because K and J already follow GPB and GNB
  closely. The 40 ps were reached only with the lagging main gates of step 2
  (56.5 to 85.4 ps and 43.9 to 71.6 ps). These capacitors delay GP more than
  GN (GP's fall by 39 to 76 ps, GN's by 17 to 29 ps, against step 1), so the
  hand-over moves as well (skew 27.2 to 62.1 ps). The stress of step 2 is
  therefore not the kick's alone.
- Early kicks raise the carry-device stress, on the hold, replica and clamp
  devices of PC and NC (2.12 to 2.41 V against 2.00 to 2.26 V nominal),
  and the peak stress at code 0 (2.17 to 2.36 V against 2.02 to 2.09 V).

## De-emphasis

The pattern has a run of four ones and a run of four zeros, each after a long
opposite level. The tap is off during the first bit of each run, since DPOST
still holds the bit before the edge, and on for the three bits after it. We
read:

- the first bit 0.15 ns before the second bit is due at the pad, with the UI
  counted from the first bit's own edge onset (on1 for the ones, on2 for the
  zeros), in the way lev1 to lev6 are read before each edge
- the run's end at lev2 (ones) and lev3 (zeros) of the edge bench

The de-emphasis is the first bit's level less the run's end for the ones, and
the run's end less the first bit's level for the zeros, so that a positive
figure is a level moved toward mid-swing. The same is read at the junction,
v(j). The EQ 0 column is the reading without the tap: what the pad still moves
between the first bit and the end of the run by itself. The falling edges do not
start a whole number of UI after the rising ones (from 13 ps earlier to 52 ps
later), which is why the zeros are counted from their own onset.

`make deemphasis`, 2026-12-20, schematic:

De-emphasis at the pad in mV, first bit of a run against its end, one level / zero level:

| Corner | Code | EQ 0 | EQ 1 | EQ 2 | EQ 4 | EQ 8 | EQ 15 |
|---|---|---|---|---|---|---|---|
| tt | 0 | -34 / -20 | -47 / -19 | -46 / -17 | -33 / -15 | 4 / -10 | 42 / -6 |
| tt | 4 | -30 / -45 | -42 / -44 | -40 / -43 | -26 / -39 | 14 / -30 | 53 / -24 |
| tt | 8 | -26 / -40 | -35 / -40 | -32 / -38 | -16 / -36 | 24 / -32 | 65 / -29 |
| tt | 15 | -19 / -33 | -23 / -33 | -15 / -31 | 6 / -29 | 53 / -27 | 98 / -28 |
| ss_cold | 0 | -49 / -15 | -91 / -14 | -118 / -13 | -148 / -11 | -160 / -9 | -155 / -7 |
| ss_cold | 4 | -41 / -26 | -82 / -26 | -109 / -27 | -138 / -25 | -148 / -20 | -142 / -18 |
| ss_cold | 8 | -38 / -24 | -78 / -26 | -104 / -25 | -129 / -25 | -134 / -24 | -125 / -24 |
| ss_cold | 15 | -43 / -131 | -77 / -130 | -93 / -124 | -108 / -116 | -105 / -105 | -87 / -89 |
| ff_hot | 0 | -1 / -36 | 39 / -33 | 73 / -30 | 133 / -24 | 223 / -16 | 269 / -10 |
| ff_hot | 4 | 0 / -69 | 46 / -66 | 80 / -63 | 140 / -54 | 234 / -39 | 282 / -31 |
| ff_hot | 8 | 1 / -63 | 47 / -61 | 82 / -58 | 149 / -53 | 246 / -43 | 295 / -37 |
| ff_hot | 15 | 3 / -51 | 53 / -49 | 88 / -47 | 166 / -43 | 269 / -37 | 322 / -36 |

De-emphasis at the junction in mV, first bit of a run against its end, one level / zero level:

| Corner | Code | EQ 0 | EQ 1 | EQ 2 | EQ 4 | EQ 8 | EQ 15 |
|---|---|---|---|---|---|---|---|
| tt | 0 | -31 / -21 | -36 / -19 | -31 / -18 | -14 / -15 | 31 / -10 | 75 / -7 |
| tt | 4 | -27 / -45 | -31 / -44 | -26 / -42 | -6 / -38 | 40 / -30 | 85 / -25 |
| tt | 8 | -22 / -40 | -24 / -40 | -17 / -39 | 4 / -37 | 50 / -32 | 98 / -30 |
| tt | 15 | -16 / -33 | -13 / -33 | -2 / -31 | 25 / -29 | 79 / -26 | 131 / -27 |
| ss_cold | 0 | -60 / -16 | -99 / -16 | -122 / -15 | -146 / -12 | -152 / -10 | -142 / -8 |
| ss_cold | 4 | -51 / -28 | -89 / -27 | -112 / -27 | -135 / -25 | -138 / -20 | -127 / -18 |
| ss_cold | 8 | -47 / -25 | -83 / -26 | -105 / -26 | -124 / -25 | -123 / -23 | -109 / -23 |
| ss_cold | 15 | -47 / -157 | -76 / -154 | -88 / -146 | -98 / -137 | -89 / -123 | -66 / -104 |
| ff_hot | 0 | -2 / -37 | 45 / -34 | 82 / -31 | 150 / -25 | 251 / -17 | 301 / -11 |
| ff_hot | 4 | -1 / -69 | 50 / -66 | 89 / -62 | 158 / -53 | 261 / -39 | 313 / -31 |
| ff_hot | 8 | -0 / -63 | 52 / -61 | 92 / -59 | 166 / -54 | 272 / -43 | 325 / -37 |
| ff_hot | 15 | 1 / -51 | 59 / -49 | 98 / -47 | 182 / -43 | 294 / -38 | 350 / -36 |

Pull of the tap on the pad at the end of a run in mV, against EQ 0, one level / zero level:

| Corner | Code | EQ 0 | EQ 1 | EQ 2 | EQ 4 | EQ 8 | EQ 15 |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 / 0 | 14 / 2 | 25 / 3 | 47 / 6 | 91 / 10 | 134 / 14 |
| tt | 4 | 0 / 0 | 15 / 1 | 26 / 3 | 49 / 7 | 93 / 14 | 137 / 19 |
| tt | 8 | 0 / 0 | 15 / 1 | 27 / 2 | 51 / 4 | 96 / 8 | 141 / 11 |
| tt | 15 | 0 / 0 | 17 / 1 | 31 / 2 | 57 / 5 | 108 / 9 | 157 / 10 |
| ss_cold | 0 | 0 / 0 | 7 / 1 | 13 / 2 | 23 / 4 | 43 / 7 | 67 / 8 |
| ss_cold | 4 | 0 / 0 | 8 / 1 | 12 / 1 | 22 / 4 | 44 / 8 | 68 / 11 |
| ss_cold | 8 | 0 / 0 | 7 / 1 | 11 / 1 | 21 / 2 | 46 / 4 | 73 / 5 |
| ss_cold | 15 | 0 / 0 | 7 / 1 | 16 / 2 | 29 / 5 | 52 / 9 | 82 / 8 |
| ff_hot | 0 | 0 / 0 | 43 / 3 | 75 / 6 | 137 / 12 | 227 / 20 | 274 / 25 |
| ff_hot | 4 | 0 / 0 | 44 / 3 | 78 / 6 | 142 / 13 | 236 / 25 | 284 / 31 |
| ff_hot | 8 | 0 / 0 | 46 / 2 | 81 / 4 | 148 / 8 | 245 / 17 | 294 / 22 |
| ff_hot | 15 | 0 / 0 | 51 / 2 | 86 / 4 | 163 / 8 | 267 / 13 | 320 / 15 |

What we see:

- The tap switches turn on well before the second bit reaches the pad
  (by 128 to 223 ps), so part of the tap's pull already falls inside the first
  bit. The first two tables show what the pad and the junction do, tap timing
  included, and the third the tap's pull alone.
- At ss_cold the rising edge has not finished 0.25 ns after its onset, and the
  early P legs slow it further, so the first one sits 38 to 160 mV below the
  run's end at every weight. At tt and ff_hot the one level is de-emphasised by
  42 to 98 mV (tt) and 269 to 322 mV (ff_hot) at EQ 15.
- The zero level hardly moves. The N legs pull the run's end up by at most
  31 mV at EQ 15 against 67 (ss_cold) to 320 (ff_hot) mV on the one level,
  since XN, which they feed, is held at VL by M4. At every corner and weight
  the first zero is still above the run's end, so the zero-level figure is
  negative.
- The tap's pull on the one level changes about fourfold over the corners.

## Data edge about DRV_EN falling

One data edge is placed from 300 ps before to 300 ps after DRV_EN falls
(edge_ps, DIN's ramp against DRV_EN's, both through 100 ohm). For a falling
edge (data_rise 0) DIN has been one for 3 ns before it, and for a rising edge
(data_rise 1) zero since DRV_EN rose. The FFE is off, and bias and loop stay
on. The sequencer drops BIAS_EN and LOOP_EN one 4 ns clock after DRV_EN, so
the stage must reach its one state within 4 ns of DRV_EN falling. We count
it reached when the pad stays within 5% of the swing of VDDH from 4 ns to the
end of the run (5 ns after DRV_EN falls) and GP sits at DVDD and GN at VSS,
each within 0.1 x DVDD, at 4 ns.

Every figure is taken from 0.5 ns before DRV_EN falls. Edge onsets follow the
edge bench (10% of the swing away from the level held before), and the
settled stress leaves out 100 ps after each. "One state after" is the last
time the pad rises into its band at VDDH, counted from DRV_EN falling.

`make powerdown_sweep`, 2026-12-20, schematic. Worst over the sweep, with the
edge's place in ps:

| Corner | Code | Data | Peak (V) | Settled (V) | Pad margin (mV) | Junction (V) | Well forward (V) | One state after (ns) | Reached |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | rise | 2.076 (+50) | **2.076** (+50) | **-2.7** (-250) | 0.003 (-300) | 0.064 (-50) | 0.51 to 1.11 | 13 of 13 |
| tt | 0 | fall | 2.029 (+250) | **2.029** (+250) | **-47.8** (-300) | **-0.038** (-300) | 0.067 (+200) | 2.45 to 2.46 | 13 of 13 |
| tt | 15 | rise | 1.890 (-50) | 1.890 (-50) | **-0.4** (-250) | 0.727 (-300) | 0.042 (+50) | 0.49 to 1.09 | 13 of 13 |
| tt | 15 | fall | 1.940 (+50) | 1.940 (+50) | **-0.8** (+300) | 0.672 (-300) | 0.171 (+50) | 2.43 to 2.44 | 13 of 13 |
| ss_cold | 0 | rise | 2.000 (-150) | **2.000** (-150) | **-22.0** (-300) | **-0.021** (-300) | 0.052 (-250) | 0.72 to 1.32 | 13 of 13 |
| ss_cold | 0 | fall | 1.983 (-300) | 1.976 (+250) | **-79.3** (-200) | **-0.071** (-300) | 0.058 (+200) | 3.20 to 3.21 | 13 of 13 |
| ss_cold | 15 | rise | 1.812 (+50) | 1.812 (+50) | **-0.4** (-250) | 0.707 (-50) | 0.041 (-50) | 0.69 to 1.29 | 13 of 13 |
| ss_cold | 15 | fall | 1.886 (-300) | 1.886 (-300) | **-1.1** (+300) | 0.671 (-300) | **0.490** (+150) | 3.17 to 3.18 | 13 of 13 |
| ff_hot | 0 | rise | 2.070 (-300) | **2.070** (-300) | **-0.2** (-150) | 0.018 (-200) | 0.079 (-150) | 0.38 to 0.98 | 13 of 13 |
| ff_hot | 0 | fall | 2.017 (+200) | **2.017** (+200) | **-0.7** (-50) | 0.007 (-300) | 0.074 (+150) | 2.00 to 2.01 | 13 of 13 |
| ff_hot | 15 | rise | 1.955 (+50) | 1.955 (+50) | **-0.2** (-200) | 0.745 (-300) | 0.039 (+50) | 0.37 to 0.97 | 13 of 13 |
| ff_hot | 15 | fall | 1.985 (-250) | **1.985** (-250) | **-0.6** (+250) | 0.722 (-200) | 0.093 (+200) | 1.98 to 2.00 | 13 of 13 |

What we see:

- Every data edge from -300 to +300 ps still reaches the pad, at every corner
  and code: a falling one gives a full zero and then the power-down edge back to
  VDDH, a rising one a single edge. The data gate closes later than 300 ps after
  DRV_EN falls.
- The stage is in its one state well within 4 ns at every point
  (0.37 to 3.21 ns after DRV_EN falls, latest at ss_cold).
- The figures that miss are those that the single-edge bench misses at the
  same corner and code: settled stress and pad margin at code 0, the junction
  at code 0 (tt and ss_cold), a pad margin of about 1 mV at code 15, and the
  well forward bias at ss_cold, code 15. None of them grows as the edge comes
  closer to DRV_EN. At tt, code 0, the pad margin goes from -48 mV at -300 ps
  to -28 mV at +300 ps, and at ss_cold, code 15, the well forward bias of the
  falling edge stays between 0.47 and 0.49 V over the whole sweep.

## DVDD current

The current that DVDD sources into the macro is positive, the current that the
macro returns into DVDD negative. A run lasts from the onset of its own edge to
the onset of the edge that ends it, so each window also holds the drive of its
closing edge. The held part starts one UI and 100 ps after the onset, while
the tap is on. The single-edge pattern is used, with the FFE off as a
reference and at EQP = EQN = 15.

`make dvdd_current`, 2026-12-20, schematic:

| Corner | Code | EQ | Ones min (mA) | Ones max (mA) | Ones mean (mA) | Ones held (mA) | Zeros min (mA) | Zeros max (mA) | Zeros mean (mA) | Zeros held (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | -1.2 | 12.2 | 2.0 | 1.8 | -12.0 | 12.6 | 0.9 | 0.9 |
| tt | 0 | 15 | -11.3 | 13.7 | -6.1 | -7.6 | -11.3 | 12.0 | 2.1 | 2.3 |
| tt | 15 | 0 | -4.9 | 13.7 | 2.1 | 1.7 | -11.3 | 9.4 | 0.6 | 0.8 |
| tt | 15 | 15 | -11.2 | 14.0 | -6.0 | -7.6 | -10.1 | 9.5 | 1.9 | 2.1 |
| ss_cold | 0 | 0 | -1.3 | 11.6 | 1.6 | 1.3 | -6.9 | 8.5 | 0.6 | 0.8 |
| ss_cold | 0 | 15 | -9.4 | 11.5 | -5.1 | -6.2 | -7.1 | 8.5 | 1.5 | 1.8 |
| ss_cold | 15 | 0 | -3.8 | 11.8 | 1.7 | 1.3 | -7.3 | 7.7 | 0.3 | 0.7 |
| ss_cold | 15 | 15 | -9.4 | 11.4 | -4.9 | -6.1 | -7.3 | 7.7 | 1.2 | 1.7 |
| ff_hot | 0 | 0 | -1.0 | 14.9 | 3.1 | 2.9 | -15.4 | 22.5 | 1.6 | 1.3 |
| ff_hot | 0 | 15 | -12.0 | 20.3 | -5.6 | -7.4 | -15.1 | 19.8 | 3.0 | 3.3 |
| ff_hot | 15 | 0 | -1.0 | 15.0 | 3.1 | 2.8 | -15.8 | 10.2 | 1.1 | 1.2 |
| ff_hot | 15 | 15 | -12.3 | 14.6 | -5.6 | -7.7 | -15.5 | 10.3 | 2.7 | 3.0 |

What we see:

- At EQ 15 the macro returns current into DVDD during a run of ones,
  4.9 to 6.1 mA on average over the run and 6.1 to 7.7 mA while
  the tap is on, against 1.6 to 3.1 mA sourced with the FFE off. The
  DVDD supply must be able to sink this for as long as a run of ones lasts.
- During a run of zeros DVDD sources 1.2 to 3.0 mA at EQ 15.

## Every point of the power-down sweep

`make powerdown_sweep`, 2026-12-20, schematic:

| Corner | Code | Data | Edge (ps) | Pad edges | Turn (V) | Peak (V) | Settled (V) | Pad margin (mV) | Junction (V) | Well forward (V) | One state after (ns) | Reached |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | rise | -300 | 1 | 3.60 | 2.067 | **2.067** | **-2.5** | 0.003 | 0.064 | 0.51 | yes |
| tt | 0 | rise | -250 | 1 | 3.60 | 2.073 | **2.073** | **-2.7** | 0.004 | 0.062 | 0.56 | yes |
| tt | 0 | rise | -200 | 1 | 3.60 | 2.066 | **2.066** | **-2.4** | 0.003 | 0.064 | 0.61 | yes |
| tt | 0 | rise | -150 | 1 | 3.60 | 2.067 | **2.067** | **-2.4** | 0.003 | 0.064 | 0.66 | yes |
| tt | 0 | rise | -100 | 1 | 3.60 | 2.068 | **2.068** | **-2.5** | 0.003 | 0.064 | 0.71 | yes |
| tt | 0 | rise | -50 | 1 | 3.60 | 2.067 | **2.067** | **-2.4** | 0.003 | 0.064 | 0.76 | yes |
| tt | 0 | rise | +0 | 1 | 3.60 | 2.068 | **2.068** | **-2.4** | 0.003 | 0.064 | 0.81 | yes |
| tt | 0 | rise | +50 | 1 | 3.60 | 2.076 | **2.076** | **-2.5** | 0.004 | 0.061 | 0.86 | yes |
| tt | 0 | rise | +100 | 1 | 3.60 | 2.076 | **2.076** | **-2.5** | 0.004 | 0.061 | 0.91 | yes |
| tt | 0 | rise | +150 | 1 | 3.60 | 2.076 | **2.076** | **-2.5** | 0.004 | 0.061 | 0.96 | yes |
| tt | 0 | rise | +200 | 1 | 3.60 | 2.076 | **2.076** | **-2.5** | 0.004 | 0.061 | 1.01 | yes |
| tt | 0 | rise | +250 | 1 | 3.60 | 2.076 | **2.076** | **-2.5** | 0.004 | 0.061 | 1.06 | yes |
| tt | 0 | rise | +300 | 1 | 3.60 | 2.075 | **2.075** | **-2.5** | 0.004 | 0.061 | 1.11 | yes |
| tt | 0 | fall | -300 | 2 | -0.05 | 2.021 | **2.008** | **-47.8** | **-0.038** | 0.054 | 2.46 | yes |
| tt | 0 | fall | -250 | 2 | -0.05 | 2.016 | **2.007** | **-45.5** | **-0.036** | 0.055 | 2.46 | yes |
| tt | 0 | fall | -200 | 2 | -0.05 | 2.020 | **2.014** | **-46.0** | **-0.038** | 0.049 | 2.46 | yes |
| tt | 0 | fall | -150 | 2 | -0.04 | 2.018 | **2.008** | **-42.1** | **-0.033** | 0.059 | 2.46 | yes |
| tt | 0 | fall | -100 | 2 | -0.04 | 2.018 | **2.005** | **-39.9** | **-0.026** | 0.059 | 2.46 | yes |
| tt | 0 | fall | -50 | 2 | -0.04 | 2.013 | **2.008** | **-42.5** | **-0.029** | 0.044 | 2.46 | yes |
| tt | 0 | fall | +0 | 2 | -0.04 | 2.017 | **2.017** | **-39.7** | **-0.035** | 0.054 | 2.46 | yes |
| tt | 0 | fall | +50 | 2 | -0.03 | 2.018 | **2.018** | **-32.9** | **-0.030** | 0.065 | 2.45 | yes |
| tt | 0 | fall | +100 | 2 | -0.04 | 2.017 | **2.017** | **-35.4** | **-0.031** | 0.052 | 2.45 | yes |
| tt | 0 | fall | +150 | 2 | -0.03 | 2.024 | **2.024** | **-31.9** | **-0.028** | 0.066 | 2.45 | yes |
| tt | 0 | fall | +200 | 2 | -0.03 | 2.023 | **2.023** | **-31.1** | **-0.026** | 0.067 | 2.45 | yes |
| tt | 0 | fall | +250 | 2 | -0.03 | 2.029 | **2.029** | **-28.6** | **-0.024** | 0.066 | 2.45 | yes |
| tt | 0 | fall | +300 | 2 | -0.03 | 2.028 | **2.028** | **-28.4** | **-0.023** | 0.066 | 2.45 | yes |
| tt | 15 | rise | -300 | 1 | 3.60 | 1.890 | 1.890 | **-0.3** | 0.727 | 0.021 | 0.49 | yes |
| tt | 15 | rise | -250 | 1 | 3.60 | 1.889 | 1.889 | **-0.4** | 0.727 | 0.030 | 0.54 | yes |
| tt | 15 | rise | -200 | 1 | 3.60 | 1.889 | 1.889 | **-0.2** | 0.729 | 0.033 | 0.59 | yes |
| tt | 15 | rise | -150 | 1 | 3.60 | 1.889 | 1.889 | **-0.2** | 0.728 | 0.031 | 0.64 | yes |
| tt | 15 | rise | -100 | 1 | 3.60 | 1.888 | 1.888 | **-0.3** | 0.729 | 0.035 | 0.69 | yes |
| tt | 15 | rise | -50 | 1 | 3.60 | 1.890 | 1.890 | **-0.3** | 0.727 | 0.018 | 0.74 | yes |
| tt | 15 | rise | +0 | 1 | 3.60 | 1.888 | 1.888 | **-0.2** | 0.730 | 0.036 | 0.79 | yes |
| tt | 15 | rise | +50 | 1 | 3.60 | 1.887 | 1.887 | **-0.2** | 0.731 | 0.042 | 0.84 | yes |
| tt | 15 | rise | +100 | 1 | 3.60 | 1.887 | 1.887 | **-0.3** | 0.731 | 0.042 | 0.89 | yes |
| tt | 15 | rise | +150 | 1 | 3.60 | 1.887 | 1.887 | **-0.2** | 0.731 | 0.041 | 0.94 | yes |
| tt | 15 | rise | +200 | 1 | 3.60 | 1.887 | 1.887 | **-0.2** | 0.731 | 0.040 | 0.99 | yes |
| tt | 15 | rise | +250 | 1 | 3.60 | 1.887 | 1.887 | **-0.2** | 0.731 | 0.040 | 1.04 | yes |
| tt | 15 | rise | +300 | 1 | 3.60 | 1.887 | 1.887 | **-0.3** | 0.731 | 0.040 | 1.09 | yes |
| tt | 15 | fall | -300 | 2 | 0.66 | 1.932 | 1.932 | **-0.7** | 0.672 | 0.155 | 2.44 | yes |
| tt | 15 | fall | -250 | 2 | 0.66 | 1.930 | 1.930 | **-0.7** | 0.674 | 0.155 | 2.44 | yes |
| tt | 15 | fall | -200 | 2 | 0.66 | 1.929 | 1.929 | **-0.7** | 0.676 | 0.157 | 2.44 | yes |
| tt | 15 | fall | -150 | 2 | 0.67 | 1.931 | 1.931 | **-0.7** | 0.679 | 0.161 | 2.44 | yes |
| tt | 15 | fall | -100 | 2 | 0.68 | 1.930 | 1.930 | **-0.8** | 0.695 | 0.163 | 2.44 | yes |
| tt | 15 | fall | -50 | 2 | 0.67 | 1.930 | 1.930 | **-0.7** | 0.684 | 0.162 | 2.44 | yes |
| tt | 15 | fall | +0 | 2 | 0.68 | 1.940 | 1.940 | **-0.8** | 0.693 | 0.170 | 2.43 | yes |
| tt | 15 | fall | +50 | 2 | 0.67 | 1.940 | 1.940 | **-0.8** | 0.688 | 0.171 | 2.43 | yes |
| tt | 15 | fall | +100 | 2 | 0.68 | 1.939 | 1.939 | **-0.8** | 0.699 | 0.169 | 2.43 | yes |
| tt | 15 | fall | +150 | 2 | 0.68 | 1.939 | 1.939 | **-0.8** | 0.695 | 0.169 | 2.43 | yes |
| tt | 15 | fall | +200 | 2 | 0.68 | 1.939 | 1.939 | **-0.8** | 0.702 | 0.169 | 2.43 | yes |
| tt | 15 | fall | +250 | 2 | 0.70 | 1.939 | 1.939 | **-0.8** | 0.712 | 0.169 | 2.43 | yes |
| tt | 15 | fall | +300 | 2 | 0.70 | 1.938 | 1.938 | **-0.8** | 0.705 | 0.169 | 2.43 | yes |
| ss_cold | 0 | rise | -300 | 1 | 3.42 | 1.999 | **1.999** | **-22.0** | **-0.021** | 0.049 | 0.72 | yes |
| ss_cold | 0 | rise | -250 | 1 | 3.42 | 1.995 | **1.995** | **-21.2** | **-0.021** | 0.052 | 0.77 | yes |
| ss_cold | 0 | rise | -200 | 1 | 3.42 | 1.994 | **1.994** | **-21.4** | **-0.020** | 0.048 | 0.82 | yes |
| ss_cold | 0 | rise | -150 | 1 | 3.42 | 2.000 | **2.000** | **-22.0** | **-0.021** | 0.048 | 0.87 | yes |
| ss_cold | 0 | rise | -100 | 1 | 3.42 | 1.998 | **1.998** | **-21.6** | **-0.021** | 0.050 | 0.92 | yes |
| ss_cold | 0 | rise | -50 | 1 | 3.42 | 2.000 | **2.000** | **-21.9** | **-0.021** | 0.048 | 0.97 | yes |
| ss_cold | 0 | rise | +0 | 1 | 3.42 | 1.993 | **1.993** | **-21.4** | **-0.020** | 0.048 | 1.02 | yes |
| ss_cold | 0 | rise | +50 | 1 | 3.42 | 1.993 | **1.993** | **-21.3** | **-0.020** | 0.048 | 1.07 | yes |
| ss_cold | 0 | rise | +100 | 1 | 3.42 | 1.993 | **1.993** | **-21.3** | **-0.020** | 0.048 | 1.12 | yes |
| ss_cold | 0 | rise | +150 | 1 | 3.42 | 1.993 | **1.993** | **-21.3** | **-0.020** | 0.048 | 1.17 | yes |
| ss_cold | 0 | rise | +200 | 1 | 3.42 | 1.993 | **1.993** | **-21.3** | **-0.020** | 0.049 | 1.22 | yes |
| ss_cold | 0 | rise | +250 | 1 | 3.42 | 1.993 | **1.993** | **-21.3** | **-0.020** | 0.049 | 1.27 | yes |
| ss_cold | 0 | rise | +300 | 1 | 3.42 | 1.993 | **1.993** | **-21.3** | **-0.020** | 0.049 | 1.32 | yes |
| ss_cold | 0 | fall | -300 | 2 | -0.08 | 1.983 | 1.963 | **-78.3** | **-0.071** | 0.052 | 3.21 | yes |
| ss_cold | 0 | fall | -250 | 2 | -0.07 | 1.978 | 1.958 | **-74.9** | **-0.065** | 0.040 | 3.21 | yes |
| ss_cold | 0 | fall | -200 | 2 | -0.08 | 1.982 | 1.967 | **-79.3** | **-0.066** | 0.047 | 3.21 | yes |
| ss_cold | 0 | fall | -150 | 2 | -0.07 | 1.979 | 1.958 | **-74.1** | **-0.065** | 0.039 | 3.21 | yes |
| ss_cold | 0 | fall | -100 | 2 | -0.08 | 1.981 | 1.966 | **-76.4** | **-0.068** | 0.058 | 3.21 | yes |
| ss_cold | 0 | fall | -50 | 2 | -0.07 | 1.979 | 1.969 | **-73.4** | **-0.062** | 0.041 | 3.21 | yes |
| ss_cold | 0 | fall | +0 | 2 | -0.07 | 1.980 | 1.970 | **-74.6** | **-0.062** | 0.041 | 3.21 | yes |
| ss_cold | 0 | fall | +50 | 2 | -0.07 | 1.978 | 1.967 | **-72.9** | **-0.062** | 0.043 | 3.20 | yes |
| ss_cold | 0 | fall | +100 | 2 | -0.07 | 1.978 | 1.966 | **-67.7** | **-0.059** | 0.042 | 3.20 | yes |
| ss_cold | 0 | fall | +150 | 2 | -0.06 | 1.979 | 1.964 | **-64.5** | **-0.060** | 0.057 | 3.20 | yes |
| ss_cold | 0 | fall | +200 | 2 | -0.06 | 1.982 | 1.967 | **-63.9** | **-0.061** | 0.058 | 3.20 | yes |
| ss_cold | 0 | fall | +250 | 2 | -0.07 | 1.978 | 1.976 | **-65.0** | **-0.057** | 0.051 | 3.20 | yes |
| ss_cold | 0 | fall | +300 | 2 | -0.07 | 1.975 | 1.975 | **-67.2** | **-0.059** | 0.051 | 3.20 | yes |
| ss_cold | 15 | rise | -300 | 1 | 3.42 | 1.812 | 1.812 | **-0.3** | 0.708 | 0.040 | 0.69 | yes |
| ss_cold | 15 | rise | -250 | 1 | 3.42 | 1.812 | 1.812 | **-0.4** | 0.708 | 0.040 | 0.73 | yes |
| ss_cold | 15 | rise | -200 | 1 | 3.42 | 1.812 | 1.812 | **-0.3** | 0.708 | 0.038 | 0.79 | yes |
| ss_cold | 15 | rise | -150 | 1 | 3.42 | 1.811 | 1.811 | **-0.3** | 0.707 | 0.041 | 0.83 | yes |
| ss_cold | 15 | rise | -100 | 1 | 3.42 | 1.812 | 1.812 | **-0.3** | 0.707 | 0.040 | 0.89 | yes |
| ss_cold | 15 | rise | -50 | 1 | 3.42 | 1.811 | 1.811 | **-0.3** | 0.707 | 0.041 | 0.93 | yes |
| ss_cold | 15 | rise | +0 | 1 | 3.42 | 1.812 | 1.812 | **-0.3** | 0.708 | 0.039 | 0.99 | yes |
| ss_cold | 15 | rise | +50 | 1 | 3.42 | 1.812 | 1.812 | **-0.3** | 0.708 | 0.038 | 1.04 | yes |
| ss_cold | 15 | rise | +100 | 1 | 3.42 | 1.812 | 1.812 | **-0.3** | 0.708 | 0.038 | 1.09 | yes |
| ss_cold | 15 | rise | +150 | 1 | 3.42 | 1.812 | 1.812 | **-0.3** | 0.708 | 0.038 | 1.14 | yes |
| ss_cold | 15 | rise | +200 | 1 | 3.42 | 1.812 | 1.812 | **-0.2** | 0.708 | 0.038 | 1.19 | yes |
| ss_cold | 15 | rise | +250 | 1 | 3.42 | 1.812 | 1.812 | **-0.3** | 0.708 | 0.038 | 1.24 | yes |
| ss_cold | 15 | rise | +300 | 1 | 3.42 | 1.812 | 1.812 | **-0.2** | 0.708 | 0.038 | 1.29 | yes |
| ss_cold | 15 | fall | -300 | 2 | 0.67 | 1.886 | 1.886 | **-1.0** | 0.671 | **0.470** | 3.18 | yes |
| ss_cold | 15 | fall | -250 | 2 | 0.66 | 1.885 | 1.885 | **-0.9** | 0.674 | **0.473** | 3.18 | yes |
| ss_cold | 15 | fall | -200 | 2 | 0.67 | 1.886 | 1.886 | **-1.0** | 0.672 | **0.478** | 3.18 | yes |
| ss_cold | 15 | fall | -150 | 2 | 0.66 | 1.885 | 1.885 | **-0.9** | 0.672 | **0.470** | 3.18 | yes |
| ss_cold | 15 | fall | -100 | 2 | 0.67 | 1.886 | 1.886 | **-1.0** | 0.676 | **0.485** | 3.18 | yes |
| ss_cold | 15 | fall | -50 | 2 | 0.68 | 1.880 | 1.880 | **-1.0** | 0.676 | **0.486** | 3.18 | yes |
| ss_cold | 15 | fall | +0 | 2 | 0.66 | 1.879 | 1.879 | **-1.0** | 0.679 | **0.485** | 3.18 | yes |
| ss_cold | 15 | fall | +50 | 2 | 0.68 | 1.879 | 1.879 | **-1.0** | 0.680 | **0.489** | 3.18 | yes |
| ss_cold | 15 | fall | +100 | 2 | 0.68 | 1.880 | 1.880 | **-1.0** | 0.679 | **0.489** | 3.17 | yes |
| ss_cold | 15 | fall | +150 | 2 | 0.69 | 1.881 | 1.881 | **-1.1** | 0.686 | **0.490** | 3.17 | yes |
| ss_cold | 15 | fall | +200 | 2 | 0.69 | 1.882 | 1.882 | **-1.1** | 0.686 | **0.487** | 3.17 | yes |
| ss_cold | 15 | fall | +250 | 2 | 0.69 | 1.882 | 1.882 | **-1.1** | 0.686 | **0.484** | 3.17 | yes |
| ss_cold | 15 | fall | +300 | 2 | 0.69 | 1.882 | 1.882 | **-1.1** | 0.686 | **0.482** | 3.17 | yes |
| ff_hot | 0 | rise | -300 | 1 | 3.78 | 2.070 | **2.070** | **-0.1** | 0.018 | 0.077 | 0.38 | yes |
| ff_hot | 0 | rise | -250 | 1 | 3.78 | 2.067 | **2.067** | **-0.1** | 0.018 | 0.078 | 0.43 | yes |
| ff_hot | 0 | rise | -200 | 1 | 3.78 | 2.068 | **2.068** | **-0.2** | 0.018 | 0.079 | 0.48 | yes |
| ff_hot | 0 | rise | -150 | 1 | 3.78 | 2.068 | **2.068** | **-0.2** | 0.018 | 0.079 | 0.53 | yes |
| ff_hot | 0 | rise | -100 | 1 | 3.78 | 2.066 | **2.066** | **-0.1** | 0.018 | 0.077 | 0.58 | yes |
| ff_hot | 0 | rise | -50 | 1 | 3.78 | 2.064 | **2.064** | **-0.2** | 0.018 | 0.075 | 0.63 | yes |
| ff_hot | 0 | rise | +0 | 1 | 3.78 | 2.065 | **2.065** | **-0.2** | 0.018 | 0.075 | 0.68 | yes |
| ff_hot | 0 | rise | +50 | 1 | 3.78 | 2.063 | **2.063** | **-0.1** | 0.018 | 0.069 | 0.73 | yes |
| ff_hot | 0 | rise | +100 | 1 | 3.78 | 2.064 | **2.064** | **-0.1** | 0.018 | 0.072 | 0.78 | yes |
| ff_hot | 0 | rise | +150 | 1 | 3.78 | 2.064 | **2.064** | **-0.1** | 0.018 | 0.072 | 0.83 | yes |
| ff_hot | 0 | rise | +200 | 1 | 3.78 | 2.064 | **2.064** | **-0.2** | 0.018 | 0.074 | 0.88 | yes |
| ff_hot | 0 | rise | +250 | 1 | 3.78 | 2.064 | **2.064** | **-0.1** | 0.018 | 0.074 | 0.93 | yes |
| ff_hot | 0 | rise | +300 | 1 | 3.78 | 2.064 | **2.064** | **-0.1** | 0.018 | 0.073 | 0.98 | yes |
| ff_hot | 0 | fall | -300 | 2 | 0.01 | 1.993 | **1.989** | **-0.5** | 0.007 | 0.073 | 2.01 | yes |
| ff_hot | 0 | fall | -250 | 2 | 0.00 | 1.995 | **1.995** | **-0.6** | 0.010 | 0.049 | 2.01 | yes |
| ff_hot | 0 | fall | -200 | 2 | 0.00 | 1.994 | **1.994** | **-0.5** | 0.010 | 0.070 | 2.01 | yes |
| ff_hot | 0 | fall | -150 | 2 | 0.00 | 1.995 | **1.995** | **-0.4** | 0.009 | 0.054 | 2.01 | yes |
| ff_hot | 0 | fall | -100 | 2 | 0.01 | 1.998 | **1.998** | **-0.6** | 0.010 | 0.070 | 2.01 | yes |
| ff_hot | 0 | fall | -50 | 2 | 0.01 | 2.002 | **2.002** | **-0.7** | 0.012 | 0.047 | 2.01 | yes |
| ff_hot | 0 | fall | +0 | 2 | 0.01 | 2.004 | **2.004** | **-0.6** | 0.012 | 0.043 | 2.01 | yes |
| ff_hot | 0 | fall | +50 | 2 | 0.01 | 2.008 | **2.008** | **-0.6** | 0.013 | 0.062 | 2.00 | yes |
| ff_hot | 0 | fall | +100 | 2 | 0.01 | 2.003 | **2.003** | **-0.7** | 0.013 | 0.073 | 2.01 | yes |
| ff_hot | 0 | fall | +150 | 2 | 0.02 | 2.001 | **2.001** | **-0.6** | 0.016 | 0.074 | 2.00 | yes |
| ff_hot | 0 | fall | +200 | 2 | 0.01 | 2.017 | **2.017** | **-0.6** | 0.016 | 0.066 | 2.00 | yes |
| ff_hot | 0 | fall | +250 | 2 | 0.02 | 2.010 | **2.010** | **-0.6** | 0.017 | 0.074 | 2.00 | yes |
| ff_hot | 0 | fall | +300 | 2 | 0.02 | 2.015 | **2.015** | **-0.6** | 0.021 | 0.065 | 2.00 | yes |
| ff_hot | 15 | rise | -300 | 1 | 3.78 | 1.950 | 1.950 | **-0.2** | 0.745 | 0.029 | 0.37 | yes |
| ff_hot | 15 | rise | -250 | 1 | 3.78 | 1.950 | 1.950 | **-0.1** | 0.745 | 0.037 | 0.41 | yes |
| ff_hot | 15 | rise | -200 | 1 | 3.78 | 1.947 | 1.947 | **-0.2** | 0.745 | 0.039 | 0.47 | yes |
| ff_hot | 15 | rise | -150 | 1 | 3.78 | 1.949 | 1.949 | **-0.1** | 0.745 | 0.036 | 0.51 | yes |
| ff_hot | 15 | rise | -100 | 1 | 3.78 | 1.952 | 1.952 | **-0.2** | 0.745 | 0.035 | 0.56 | yes |
| ff_hot | 15 | rise | -50 | 1 | 3.78 | 1.946 | 1.946 | **-0.0** | 0.745 | 0.038 | 0.62 | yes |
| ff_hot | 15 | rise | +0 | 1 | 3.78 | 1.953 | 1.953 | **-0.0** | 0.745 | 0.033 | 0.67 | yes |
| ff_hot | 15 | rise | +50 | 1 | 3.78 | 1.955 | 1.955 | **-0.0** | 0.745 | 0.039 | 0.71 | yes |
| ff_hot | 15 | rise | +100 | 1 | 3.78 | 1.955 | 1.955 | **-0.0** | 0.745 | 0.039 | 0.76 | yes |
| ff_hot | 15 | rise | +150 | 1 | 3.78 | 1.953 | 1.953 | **-0.2** | 0.745 | 0.036 | 0.82 | yes |
| ff_hot | 15 | rise | +200 | 1 | 3.78 | 1.953 | 1.953 | **-0.0** | 0.745 | 0.036 | 0.87 | yes |
| ff_hot | 15 | rise | +250 | 1 | 3.78 | 1.953 | 1.953 | **-0.1** | 0.745 | 0.036 | 0.92 | yes |
| ff_hot | 15 | rise | +300 | 1 | 3.78 | 1.953 | 1.953 | **-0.1** | 0.745 | 0.036 | 0.97 | yes |
| ff_hot | 15 | fall | -300 | 2 | 0.72 | 1.984 | **1.984** | **-0.5** | 0.724 | 0.089 | 2.00 | yes |
| ff_hot | 15 | fall | -250 | 2 | 0.71 | 1.985 | **1.985** | **-0.6** | 0.726 | 0.088 | 2.00 | yes |
| ff_hot | 15 | fall | -200 | 2 | 0.71 | 1.983 | **1.983** | **-0.5** | 0.722 | 0.091 | 1.99 | yes |
| ff_hot | 15 | fall | -150 | 2 | 0.71 | 1.980 | 1.980 | **-0.4** | 0.729 | 0.090 | 1.99 | yes |
| ff_hot | 15 | fall | -100 | 2 | 0.73 | 1.985 | **1.985** | **-0.6** | 0.733 | 0.082 | 1.99 | yes |
| ff_hot | 15 | fall | -50 | 2 | 0.74 | 1.985 | **1.985** | **-0.5** | 0.736 | 0.083 | 1.99 | yes |
| ff_hot | 15 | fall | +0 | 2 | 0.73 | 1.985 | **1.985** | **-0.6** | 0.739 | 0.083 | 1.99 | yes |
| ff_hot | 15 | fall | +50 | 2 | 0.74 | 1.985 | **1.985** | **-0.6** | 0.741 | 0.084 | 1.99 | yes |
| ff_hot | 15 | fall | +100 | 2 | 0.74 | 1.985 | **1.985** | **-0.6** | 0.746 | 0.084 | 1.99 | yes |
| ff_hot | 15 | fall | +150 | 2 | 0.75 | 1.985 | **1.985** | **-0.6** | 0.747 | 0.085 | 1.99 | yes |
| ff_hot | 15 | fall | +200 | 2 | 0.74 | 1.981 | **1.981** | **-0.6** | 0.754 | 0.093 | 1.99 | yes |
| ff_hot | 15 | fall | +250 | 2 | 0.75 | 1.982 | **1.982** | **-0.6** | 0.755 | 0.092 | 1.99 | yes |
| ff_hot | 15 | fall | +300 | 2 | 0.75 | 1.982 | **1.982** | **-0.6** | 0.763 | 0.092 | 1.98 | yes |
