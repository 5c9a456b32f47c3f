# Design notes

Failures met while building the first cut, with their cause and fix. Each note
says which run showed it.

## Benches and simulation

- **Transient runs cost 2.5 to 4 CPU-s per simulated nanosecond.** The prbs deck at
  tt asked for a 2 ps print step and a 5 ps maximum step, and ngspice caps its
  step at the smaller of the two, so every UI took 150 or more time points. The
  print step is now 50 ps with no maximum step, and the truncation error sets the
  step at the edges. The same 45 ns run (prbs deck at tt, direct ngspice) fell
  from 111 s to 61 s. The PRBS source's internal clock also had 1 ps edges, which
  forced breakpoints at every UI, and now has 50 ps edges.
- **"Timestep too small" at the CLK pulse corner.** CLK reached only the 100 ohm
  source and the and2 input, a node with almost no capacitance. The pin and route
  loads of CLK, EN and RST_N were added at the top level.
- **"Timestep too small" at a dac_bridge output** after a short EN pulse, in every
  clock phase tried. The bridge drove small nets directly. Each sequencer output
  now reaches its net through 1 kohm, which is below the output resistance of a
  dfrtp_1, and then a kit buf_2.
- **vlnggen names its library after the first Verilog file** (primitives.so), and
  Verilator does not parse the synthesis top without the kit's and2 model. The
  kit's functional Verilog is passed with `-v` and the Makefile renames the output.
- **The Icarus reset test first reported four unknowns.** A reset held low from
  time 0 never gives the flops a reset edge, and `$isunknown` of a concatenation
  returned true in Icarus 13. Reset is now driven x and then 0, and one vector is
  tested.
- **`make burst` stopped before its plots.** `signoff sim` ends with status 1
  when any row misses, and the burst bench at tt misses rows that stand on the
  pending list, so make never reached the plot step (fresh clone of commit
  7a6025d with an empty HOME). The status is now ignored there; a run
  that fails leaves no complete waveform, and its plot still stops make.
- **The first short-pulse test missed a gate enable without the synchroniser
  terms.** With zero gate delays a 10 ns pulse always sees three clock edges. The
  test now sweeps pulses of 1 to 10 ns over eight clock phases.

## Output stage and pre-driver

- **Level-shifter latch at its metastable point in the operating point** (H = HB =
  2.63 V). A capacitor-coupled latch has no DC input. A cascoded hold path driven
  by PDD (DRV_EN low, delayed) now pulls H below the trip point, so every bench
  starts with DRV_EN low and raises it after the operating point.
- **The hold path stopped H at 2.84 V.** Its PMOS had its body on VHI, which raised
  the threshold to about 0.8 V against a stronger latch PMOS. The hold PMOS got its
  own n-well on H and 2 um of width, and the latch PMOS was weakened to L = 0.3.
- **Skewed latch sizes did not choose a safe power-up state.** A bistable latch is
  never defined at DC. The skew was dropped in favour of the hold path.
- **A delay chain in a pulse generator oscillated.** An internal net name collided
  with the chain output. Internal names are now unique.
- **nfet_01v8 stopped with "Pclm not positive"** at 1.5 to 1.68 um fingers with
  nf = 4, and at 6.72 um with nf = 2 at ff. These sizes fall in bad model bins. The
  tap twin fingers are 2 um, and every distinct device size is run at tt, ss and ff
  (27 C and 85 C) before it is used.
- **The carrying mid-node fell to 1.2 V** (M3 |VDS| 2.4 V) with cascodes as wide as
  the main devices, because the main device's saturation current exceeded what
  the cascode carries at the carry overdrive. The cascodes are now twice as wide
  (M2 200 um, M3 100 um).
- **A carry pulse that led the main turn-on moved the mid-node** (YP down to 1.2 V,
  XN up to 2.2 V), because the pulse shares charge between pad and mid-node in the
  break-before-make gap. The onset was moved toward the main turn-on, which fixed
  it only in part.
- **The landing pulse together with the carry gave M2 |VGS| 2.3 V** while YP was
  still at VDDH. The landing now starts after the carry.
- **The GN path ran 40 ps behind the GP path.** The low-domain replica shifter's
  output was taken from its weak inner inverter. The replica is now driven at the
  same logic depth and its output taken from Y.
- **Early pulses were runts.** Gate delays were first taken as 15 ps, while sky130
  gates at a fan-out of three or four take 35 to 50 ps. Chains and drivers were
  resized.

## VL regulator and precharge

- **VL sat 40 mV below its code at light load** (tt). The op-amp's output clamp sat
  too close to the light-load gate voltage and conducted during regulation. The
  clamp now sits about 0.3 V below the first-stage output and feeds the tail
  current from there into the output.
- **VL read 137 mV at code 1** (tt, 300 mV at ff). The NMOS mirror sat at 0.9 V, so
  the PMOS input pair ran out of headroom at low common mode. The mirror is now an
  lvt pair in weak inversion, and the lvt second-stage device is sized so that the
  first-stage output equals the mirror level, which leaves a systematic offset
  within 5 mV.
- **VL read 14 to 30 mV high at code 1, ff_hot.** The clamp device conducted in
  reverse and loaded the first stage. Its gate now follows a replica of the
  first-stage level plus a wide diode, so it is off in both directions while the
  loop regulates.
- **Tap 15 read 9 mV low.** The string's power-down switch was about 470 ohm and is
  now 200 um wide.
- **The keep current was 0.29 mA at tt and the fast current 1.15 mA at ss.** The
  bias resistor was too long and the mirror ratios too small. The resistor is now
  17.5 um long, with 9 units for keep and 54 for fast.
- **DIN toggled an inverter in the precharge block during power-down**, found by
  reading the pd bench's idle pattern against the schematic. DIN now enters only a
  NAND gated by DRV_EN.

## Transmit path, second cut

Failures met while building the kick carry of doc/transmit_scheme.md, each
seen on the schematic in check runs of the single-edge bench (`signoff sim
signoff/medring.toml edge --corner tt`, or the corner named) during the build;
those runs were not kept, and the figures they gave are not gated. The figures
that gate are those of the CI run named in the README.

- **A bootstrap from the mid-node to the cascode gate was positive feedback.**
  A capacitor from YP to PC (and XN to NC) was meant to end the carry as the
  mid-node moved, but a mid-node drooping under the edge current weakened its
  own cascode further. Dropped; the carry now ends through a clamp device
  gated by the mid-node, which acts only past a threshold.
- **A bootstrap from the pad pushed the pad 0.5 V outside its rails.** The kick
  coupled straight back into the floating pad. Dropped.
- **Kick nodes that returned slowly left lone bits without a carry.** A weak
  return device kept K at 2.25 V 400 ps after the edge, so the next kick was a
  fifth of its size (M2 |VDS| 2.7 V). The return is now a quarter to a half of
  the kick device, and one-way clamps take the reverse kick.
- **A kick too slow for its capacitor kept pushing NC up after the pad had
  fallen** (J rose in two steps, M3 |VGS| 2.2 V at code 0). The kick inverters
  are now about twice as strong as the main gate's final stage against their
  load.
- **The first edge after DRV_EN started from an unknown pad level.** With the
  pad floating in power-down, a full carry from a pad at DVDD overstressed M3 and
  no carry from a pad at VDDH overstressed it too. Power-down is now the one
  state, so the first edge is always a full falling edge.
- **A hold PMOS gated by DVDD cannot pull a latch node below DVDD + |Vtp|**, and in
  the low-domain copy it never conducts. Each shifter now holds H with an NMOS
  to its own low rail, gated by PDD or by PDH from a static shifter.
- **The static shifter took 4 ns to release at ss_cold.** Its PMOS cascode
  stalled the pulled-down side at DVDD + |Vtp| (2.7 V at ss_cold), leaving the
  cross-coupled PMOS 0.7 V of drive. The cascodes now have their bodies on their
  sources, the cross-coupled PMOS is long and weak, and PDH is taken from the
  pulled-down side through an inverter that reads 2.5 V as low. PDH now releases
  about 0.6 ns after PDD at ss_cold, 1.3 ns ahead of the drive enable.
- **The drive enable raced the hold release at DRV_EN rising.** ENL followed
  DRV_EN by two gates while PDD released by one, so U could flip the high
  shifter while it was still held. ENL now comes from the eight-stage delay,
  and PDD is the NOR of DRV_EN and ENL delayed by four stages, so the hold
  releases first and engages last.
- **U and V started 25 ps apart** because the V gate was twice the U gate. Both
  are now the same NAND and inverter from db2.
- **The shifter's YB output was a 1 um inverter driving a 36 um stage**, 400 ps
  at ss_cold, and lost lone bits there. O1 is now 6/3 um.
- **An NMOS N-leg switch starved at code 15** (1.4 mA of 6.75 mA with its source
  at VL), while the twin still sank its full current, so VL sagged 110 mV. The
  switch is now a PMOS on TNB.
- **The P de-emphasis is the leg current times M1's on-resistance** (about 9
  ohm), so 12 mA gives only about 215 mV. The N range is bounded by what M4
  sinks at ss_cold, code 15, and gives 70 to 100 mV at tt.
- **Internal tap node named tn collided with the port TN**, because SPICE names
  are not case-sensitive. Renamed tw.
- **"Timestep too small, trouble with node veq#branch" in every burst run** with
  the new core, while the single-edge bench ran clean. The burst deck drove all
  eight EQ pins from one source through 100 ohm each. The static pins now come
  from benches/pins.inc, one source per bit, in every bench of the core, and the
  burst runs through.
- **The single-edge bench lost its onsets at ss_cold and with the FFE on.** A
  de-emphasised level starts inside the 10% band of the rail, and at ss_cold the
  1.1 ns delay to the pad is longer than a UI. Each onset is now measured
  against the level just before that edge, read at the measured delay.

- **Rising and falling pad edges 20 to 60 ps apart put the eye crossing at 3.06 V
  at ff_hot** (eye width 0.08 UI on the prbs bench, although the eye was open).
  The falling-edge path of the input buffer was the slower one. The D and db2
  inverters are now skewed (db2's pull-up 3 um against a 1 um pull-down), which
  centres the crossing at tt. A stronger skew overshot by 90 ps.
- **The kit's well diode models stopped the operating point** of some mismatch
  samples of vlmean (gmin and source stepping failed, then "timestep too small"
  at the p-well diode), and those runs took up to 13 minutes. The well junctions
  now stand as their reverse-bias capacitance.
- **A sine bit clock in the PRBS7 source spread the data edges by up to 100 ps.**
  The bridge sees a threshold crossing only at the next time point, so the
  pulse clock's breakpoints are what keep the data edges exact. Reverted.
- **prbs and burst ran with a 20 ps print step**, which ngspice also uses as its
  largest step, so every UI took at least 20 points. A 50 ps print step and a
  100 ps ceiling halved a prbs run with the same figures within a few
  millivolts and picoseconds.

- **Power-down current rose to 27.5 uA at ff_hot** (16.7 uA from DVDD, 10.8 uA
  from VDDH) in the CI run of the second cut. The clamp biases of PC and NC
  (microampere sinks on DVDD and VDDH) ran in power-down, and the wider M3 and M4
  leak across DVDD in the one state. The PC clamp's bias is now cut by PDD.
  Cutting the NC clamp's bias with PDH in the same way raised the stress at
  ff_hot, code 15, from 2.09 to 2.19 V on the single-edge bench, so it stays on.
- **A lone zero reached 64% of the swing at ss_cold, code 15, and the burst
  there read 32 bit errors.** M4's source sits on VL (0.75 V) over a substrate
  body, so its threshold rose by the body effect and left about 0.15 V of
  overdrive. A weaker NC hold only brought the lone zero to 77% (still 32
  errors). M4 now sits in a deep-n-well p-well tied to VL, as M3 sits on XN: the
  20 to 80% fall at ss_cold, code 15 went from 360 to 165 ps and the lone zero
  reaches its level.

## VL supply, second cut

Seen on the schematic in check runs of vlmean, startup and burst during the
build (not kept); the gating figures are those of the CI run named in the README.

- **The vlmean lead-in is set by the loop settling from the dummy-load drop, not
  by bias start-up.** The dummy drops out at the first data edge after DRV_EN,
  and the loop needs 40 ns to settle within 1 mV. The window starts 40 ns after
  DRV_EN, checked against 80 ns at codes 0 and 1 at ff_hot, 15 at ss_cold and 4
  at tt (within 0.8 mV).
- **The stimulus PRBS7 source doubled the time points of vlmean.** Its analog
  bit clock and bridge put four breakpoints into every UI. vlmean carries the
  same pattern as a repeated PWL, and KLU; a run fell from about 160 to 38 CPU-s.
- **An ungated op-amp clamp pair ruined regulation** (VL 75 mV low at keep-only
  load, tt, code 15). The clamp is now gated by a copy of the input device's
  current, so it is off in regulation.
- **The hand-over waited about 10 ns for the clamp mirror to recover.** Matched
  1 uA bleeds keep it alive.
- **Switching the clamp tail kicked the op-amp output by 80 mV.** The tail runs
  continuously while BIAS_EN is high and the enable sits in the mirror drain.
- **At code 0 (ff_hot) the op-amp rests on its clamp and the shunt gate creeps
  over hundreds of nanoseconds.** vlmean reads about 1 mV below the final value.
- **The bias start-up bench left out the FFE tap's mirrors on VBN.** Their eight
  weight sinks add 30 um2 of NMOS gate (L = 1 um) to the 17.5 um2 that the
  bias, op-amp and precharge hang on VBN. With them, VBN takes about 4 ns
  instead of 2 ns to rise from 0 to 0.8 V after the start-up kick at ss_cold,
  and the bias current crosses 90% for the last time 7.74 ns after BIAS_EN
  instead of 5.13 ns (startup bench at ss_cold with and without the tap, on
  commit e464ede, schematic with the tap and precharge extracted). The bench
  now carries the tap as medring_core connects it.

## Hand-over and power-down leakage at the crossed corners

Found by the first run of `make crossed` on commit 708af0b and mended in the
gate drivers and kick inverters. The figures are from check runs of the
single-edge bench (`signoff sim benches/runs/crossed.toml edge` at the seven
corners) and of the burst, prbs and pd benches at tt, ss_cold and ff_hot, all
on the schematic; those runs were not kept. The gating figures are those of
the CI run named in the README.

- **GP ran 20 to 25 ps ahead of GN at ss, 0 C with low res and cap.** The skew
  row (20 ps) failed at that crossing, and GP led GN in both directions at
  every corner, so M1 turned off before M4 turned on at each falling pad edge.
  The cause was the shifters' load: gatedrv_lo's first stage has 48 um of gate
  and gatedrv_hi's had 36 um, and the shifter's 6 um output took 25 ps longer
  on the larger one. gatedrv_hi's first stage is now 48 um as well, and its GP
  pull-up went from 96 to 64 um so that M1 turns off within a few picoseconds
  of M4 turning on.
- **Power-down current doubled with the second cut because off PMOS devices
  leak.** An operating point of the core at ff_hot with every enable low showed
  the J kick's PMOS (256 um) at 9.7 uA, the K kick's PMOS at 4.0 uA, the final
  PMOS of the two gate drivers at 3.6 and 2.4 uA, and their first-stage PMOS at
  1.2 uA each; M3 and M4 leak under 1 nA. The two kick PMOS are now
  high-threshold devices.
- **High-threshold devices in the data path delayed every falling edge.**
  With the gate drivers' PMOS also high-threshold, every falling pad edge came
  45 ps later at tt than the rising ones on the single-edge bench, and a prbs
  check run read an eye of 0.24 UI with its crossing at 2.88 V. Those devices
  went back to the standard threshold; only the kick inverters, whose delay
  does not set the data edge, keep the high threshold. How much of the drop
  to 0.24 UI is the circuit was not settled: the eye measurement takes as
  crossing the level where the crossings gather most tightly in phase, and
  with duty-cycle distortion that level can jump towards the upper rail
  (listed on the pending list).
- **A high-threshold J kick of the old width gave too shallow a carry on NC.**
  At ff_hot, code 0, NC reached only 2.33 V on the falling edge after a lone
  one, XN fell ahead of the pad and M3's drain-source voltage reached 2.14 V
  on the burst bench (the peak row is 2.1 V). MPJ went from 256 to 384 um,
  which restores the carry (burst peak 2.08 V) and also reduced the pad's
  excursion below VL at ss_cold code 0 from 70 to about 50 mV. The wider
  kick loads GNB, so GN now lags GP by 15 to 19 ps on rising pad edges.
- **The NC clamp's bias runs in power-down.** MB2N draws its few microamperes
  from VDDH at all times. At 8 um long instead of 4 it draws half, which took
  the pd bench from 8.4 to 6.3 uA at ff_hot; the clamp level moves by a few
  tens of millivolts and the burst bench's peak stress at ff_hot stayed at
  2.09 V.

A narrower MVP (the NMOS that ends the PC carry from YP), from 12 to 3 um,
changed the settled stress by under 10 mV at every corner. The stress at the
start of a rising edge is therefore not the carry being ended early by MVP:
M2 needs about 1.1 V from source to gate at the edge current, and PC is
lifted from 0.85 V towards 1.2 V through M2's own gate-source capacitance as
YP rises, while the pad has not yet moved.

## Sequencer flow

- **No violation count was read on the first flow run.** The parser took the last
  "Number of violations = 0." line of the route log, and the trailing period failed
  the integer check. The count now comes from `detailedroute__route__drc_errors` in
  5_2_route.json.
- **Slacks came out in seconds.** `sta::worst_slack_cmd` returns SI units. The
  script uses `worst_slack -max` and `-min`, which give nanoseconds.
- **The clock gate's enable was not timed.** OpenSTA treats the path from the
  gated flops back into the and2's enable as a loop and cuts it at the OR gate
  in front of the enable pin. flow/clock_gate.tcl now times that path by hand
  around the cut, with the OR gate's arcs from report_dcalc and the 5% derate.
  At the fast corner BIAS_EN shuts the gate while CLK is still high and cuts
  the last gated pulse short; at the slow corner the enable falls after CLK
  has fallen, so the last pulse is whole. In `make signoff` on commit d232c2d
  the cut pulse has 0.55 ns of pulse-width slack against 0.14 ns required, and
  the gate is shut 1.64 ns before the next rising edge (rows seq_last_pulse
  and seq_gate_close; 0.59 and 1.37 ns on commit f370ebd, before the hold
  flop).
- **The gated clock glitched on the routed netlist.** An EN pulse caught on one
  edge only drops the first synchroniser stage on the same edge that raises
  the second, and with a placement buffer on the second stage the OR in front
  of the clock gate dipped for up to 0.09 ns at the fast corner while CLK was
  high. The flops took a second edge and BIAS came a cycle early in 31 of 64
  short pulses on the gate-level simulation (seqflow on commit f370ebd, 232
  failed checks), which the RTL simulation hides.
  A latch-based clock gate would cost about 4 uA in power-down at ff_hot
  (0.031 pJ a cycle on its clock pin by the kit's Liberty, at 250 MHz) against
  6.3 uA of a 10 uA budget. A hold flop, set on every edge that sees EN or
  either stage high, now takes the two stages' place in the OR, which is left
  with EN, the hold and BIAS_EN. No two of them move in opposite directions on
  an edge while the gate must stay open. The gate-level simulation then read
  0 failures and 0 unknowns (seqflow on commit 29fbada, and in `make signoff`
  on commit d232c2d).
- VL leaves its band right after READY at code 0 (tt and ff_hot), so the wake
  row is refused there. In power-down the keepers park the pad at DVDD, and when
  DRV_EN rises together with READY, M4 dumps the pad and mid-node charge (about
  0.5 pC) into VL. VL steps by about 13 mV and spikes past 20 mV for a moment
  while READY is already high. The sequencer now raises DRV_EN two cycles
  before READY, and the wake row reads 77.4 to 77.6 ns at every corner and both
  codes in the CI run of commit 5025b06.

## Stress, attempt 2

A second attempt at the output-stage stress was run in a scratch copy of this
release at tt and has not landed yet, because every row would have to be rerun
at every corner. Its changes to the transmit leaves of the first landing:

- pulsegen_hi: the series hold pair (48 um each) became one 160 um PMOS driven by
  its own NAND (20/40), the replica diode grew from 40 to 190 um, the carry
  pull-down from 20 to 32 um, the carry gates to 8/16 and 16/32, the landing
  inverter to 1/2, and the carry chain was cut from 5 to 3 stages.
- pulsegen_lo: the series hold pair (8 um each) became one 48 um NMOS driven by a
  NOR (8/16) with a new landing inverter (1/2), the replica diode grew from 8 to
  80 um, the carry pull-up from 12 to 24 um, the carry gates to 3/12 and 8/16, and
  the five chain stages from 0.42/0.84 um to 1/2 um.
- outstage: M4 from 40 to 64 um, MKN from 8 to 12 um, CFP from 4 x 4 to 6 x 6 um,
  CFN from 3 x 3 to 5.8 x 5.8 um.
- Gate drivers: gatedrv_lo (2,4), (12,24), (24,48) and gatedrv_hi (4,8), (24,48),
  (64,48).

Its burst runs at tt (schematic, `signoff sim ... burst --corner tt`) gave:

| Figure | Limit | Code 0, attempt 1 | Code 0, attempt 2 | Code 15, attempt 1 | Code 15, attempt 2 |
|---|---|---|---|---|---|
| stress_peak_v | <= 2.1 | 2.554 | 1.978 | 2.926 | 2.037 |
| stress_settled_v | <= 1.98 | 2.554 | 1.978 | 2.926 | 1.978 |
| pad_margin_v | >= 0 | -0.087 | -0.030 | -0.092 | -0.031 |
| junction_min_v | >= 0 | -0.055 | -0.022 | 0.700 | 0.692 |
| bit_errors | 0 | 0 | 0 | 0 | 0 |

ss_cold and ff_hot were not run. The single-edge deck at tt with the pulse onset
swept by 20 ps each way reached 2.48 V, so the timing margin of a carry that ends
on a fixed delay is thin. What it taught us:

- PC must fall to about 0.7 V before GP falls, because the PMOS cascode needs 1.1
  to 1.3 V of gate drive at the edge current, so the carry pull-down must be
  strong and clamped by a wide replica.
- The carry feed-through through the cascodes' gate-drain capacitance into the
  floating pad is what is left of the pad-range miss.
- At code 15 M4 sees only DVDD - VL of gate drive, and falling edges did not
  finish within a UI until M4 was widened.

The single-edge deck of the first landing fed the pulse generators through
ideal delay lines and took VL from an ideal source. It is replaced by the
single-edge bench of the second cut, which runs the whole core.

## Drawn blocks

Check runs of the single-edge and burst benches, with outstage, ffetap and
precharge extracted (capacitance only), unless a line says otherwise: the
carry sweep on the tree of commit cac59ed before its carry change, the
stack's on copies of commit ec491d8 with the sizes named.

- **Peak stress rose above 2.1 V with the drawn output stage.** The single-edge
  bench read 2.110 V at tt, code 0 (2.091 V on the schematic) and the burst
  2.101 V at ff_hot, code 0 (2.086 V), on M2 at the start of a rising edge.
  The gate strips of M2's fingers lie beside its source strips, so the
  extraction adds 17 fF from YP to PC, and YP rising lifts PC further before
  the pad moves. With that one capacitor taken out of the netlist the bench
  read 2.097 V. The carry capacitor of pulsegen_hi was widened from 18 x 18 to
  19.5 x 19.5 um (0.65 to 0.76 pF). Worst single-edge peak over the three
  corners against its side: 18 um 2.110 V (tt), 19 um 2.053 V (tt), 19.5 um
  2.024 V (tt; ff_hot 2.021 V), 20.5 um 2.041 V (ff_hot), 21.5 um 2.060 V,
  22.5 um 2.078 V (ff_hot). At 19.5 um the burst read 2.037 V at ff_hot and
  2.005 V at tt, code 0, the ss_cold eye 0.628 UI, and no other edge row moved
  by more than 15 mV. The settled row is still missed (2.02 V). The capacitor
  became 20 x 20 um with the wider stack below.
- **Half-length contacts on M2 made it worse.** With M2's source and drain
  metal on 40% of each finger, the pad to YP coupling fell from 53 to 27 fF
  and the peak rose from 2.110 to 2.121 V, because that coupling helps the pad
  follow YP. Taking all of it out of the netlist gave 2.134 V. Every finger of
  the stack keeps contacts and metal along its whole width.
- **Magic's netlist cost 2.5 times the simulation time.** It has one instance
  per finger, 444 transistors where the three schematics have 83, and a
  vlmean run took 90 s instead of 34 s, a burst run 640 s instead of 260 s,
  which would have taken a CI pass past 40 minutes. `make extracted` merges
  the fingers of each device into one instance with m, keeping the sum of
  its junction areas and perimeters and every wiring capacitor. The
  single-edge bench read the same figures to five digits either way.
- **The stack's resistance missed 60 ohm once drawn.** The schematic gave
  60.9 ohm (pull-up) and 63.2 ohm (pull-down at code 15) at ss_cold; with the
  layout's resistance extracted the pull-up was 72.0 ohm at ss_cold and 62.9
  ohm at tt (signoff/outstage.toml). About 8 ohm sat between VDDH and M1 and 7
  ohm at YP, mostly the diffusion contacts, which the metal cannot remove. The
  stack was widened by about 30% on the pull-up side and 20% on the
  pull-down side (M1 115 to 150 um, M2 250 to 325 um, M3 160 to 190 um, M4
  200 to 240 um) and redrawn: 57.6 ohm at ss_cold, code 15, and 56.3 ohm
  pull-up. Check runs on the schematic of the wider stack, before it was
  drawn: the ss_cold eye rose from 0.628 to 0.66 UI and the well forward bias
  fell from 0.52 to 0.40 V, but the pad range at ss_cold fell from -47 to
  -57 mV, because M1's and M4's gates now feed more charge into the
  mid-nodes. CFP and CFN, which cancel that feed-through, were scaled with
  the stack (11.2 to 12.8 um and 9.0 to 10.2 um a side): -42 mV on the
  single-edge bench (-47 mV before the widening). With the drawn stage the
  carry capacitor was swept again, since YP to PC is now 21 fF: 19.5 um gave
  2.075 V of peak stress at tt, 20 um 2.047 V, 20.5 um 2.020 V but a well
  forward bias of 0.4005 V, 21.5 um 2.022 V at ff_hot; with the scaled
  feed-through capacitors, 20 um gave 2.025 V and 0.384 V, and was taken.
  The burst then read a peak of 2.024 to 2.033 V at code 0 on every corner,
  the ss_cold eye 0.6525 UI (tt 0.665, ff_hot 0.725) and a pad range of
  -52 mV at ss_cold.
- **The tap DACs compress at full weight.** The weight legs sum to 15 units,
  but the mirror diodes MND (P side) and MNPD (N side) carry the full leg
  current at 1.2 to 1.6 V of gate drive, and the outputs MPO and MNO leave
  saturation, so full weight gives only 8 to 11.6 least weights
  (signoff/ffetap.toml, 3.4 to 7.0 short of 15). This is the same weakness
  that keeps the de-emphasis small in doc/edge_records.md. Three attempts on
  the schematic, with the block's own bench at the three corners: the mirror
  devices MND, MPO, MNPD, MNO and MTM at L = 0.25 um instead of 0.5 um, 3.4
  to 6.0 short (at L = 0.15 um 2.7 to 9.1); the mirror diodes and their
  outputs four times as wide, 2.3 to 5.4 short; and with the switches MPS and
  MNS also 2.5 times as wide, 1.8 to 3.4 short. At full weight every mirror of
  the chain, MPD and MPM included, runs at a current density that leaves too
  little headroom from YP to DVDD for 13.5 mA, so the tap needs a new current
  plan, and wider switches would load YP and XN. None was taken.

## Carry clamp on NC

Single-edge bench at tt, ss_cold and ff_hot on copies of commit ade620d,
drawn blocks extracted, with the burst and pd benches on the attempt that was
taken.

- **The reverse kick pulled NC 0.35 V below DVDD.** At ff_hot, code 15, on the
  rising pad edge after the last lone one, J fell from 2.00 to 0.33 V in
  100 ps (MNJ at 14.5 mA) and CN drew 0.76 pC out of NC. The clamp MCD gave
  back only 0.03 pC, because its gate bias vbn has no capacitance of its own
  and sagged from 2.52 to 2.34 V through MCD's gate. The hold MHN gave back
  0.16 pC. NC reached 1.576 V, and MHN saw 2.204 V from gate to drain (tt
  2.110 V), against 2.1 V. Worst carry-device stress per corner (tt, ss_cold,
  ff_hot) for each attempt:
  - Carry clamp attempt 1, a 20 x 20 um MIM (0.8 pF) from vbn to DVDD:
    2.046, 1.950, 2.157 V.
  - Attempt 2, that with MNJ from 34 to 17 um, so that the reverse kick is
    spread over about 150 ps: 2.044, 1.928, 2.111 V. MCD, its gate now held,
    still gave 1.7 mA against MHN's 3.3 mA at NC's lowest point, since its
    overdrive is only NC's dip below DVDD.
  - Attempt 3, that with MCD from 64 to 128 um: 2.046, 1.928, 2.079 V. Taken.
- With attempt 3 the edge peak stress rose to 2.029 V (tt) and 2.027 V
  (ss_cold, from 2.014 V), the settled stress stayed at 2.025 V (ff_hot), and
  the pad range and junction at ss_cold improved from -42 to -31 mV and from
  -36 to -31 mV. The skew fell from 15.5 to 14.1 ps. The burst bench read a
  peak of 2.044 V (ss_cold, code 0, from 2.028 V), a settled 2.029 V (from
  2.033 V), a pad range of -54 mV (from -52 mV) and a wake of 77.6 ns, and the
  pd bench 6.33 uA at ff_hot.
- **The single-edge peak at ss_cold, code 0, rose from 2.014 to 2.027 V.** It
  is M2's drain to source at 8.935 ns, on the falling edge into the lone zero,
  where the pad falls while MKP is still landing YP. Before that edge J now
  rests at -18 mV instead of -77 mV, since the narrower MNJ pulls it less far
  below ground, so its forward kick is smaller and NC's carry peaks at 2.488 V
  instead of 2.528 V. Less of the carry reaches XN through M3's gate, so XN is
  27 mV lower at 8.86 ns, the pad falls about 25 mV ahead of before at 8.90 to
  8.92 ns, and YP less the pad peaks 12 mV higher (check runs of the edge bench
  at ss_cold on commit d232c2d and on a copy with the pulsegen_lo of commit
  ade620d). The peak row holds at 2.1 V.
- The three mismatch samples of vlmean at ff_hot, code 0, read 21.7, 27.2 and
  21.2 mV after the change against 19.1, 20.4 and 30.2 mV before (same two
  trees). Their mean moved only from 23.2 to 23.4 mV, so the new worst sample
  reflects the mismatch drawn again for the added and resized devices rather
  than the clamp.
- **vbn is not settled in the first burst after power-up.** It charges its
  0.8 pF through MB2N's 2 uA, so it stays below its operating point for
  several hundred nanoseconds after the supply ramp. It is not cut in
  power-down, and every bench starts from an operating point, so no bench in
  CI sees this. Check runs with every supply ramped from 0 V in 10 ns and a
  PRBS7 burst from READY at code 15 (deck not kept) showed the reverse kick
  pulling NC below DVDD on each rising pad edge until vbn settles, and MHN
  beyond 2.1 V at ff_hot and at ff, 0 C. Not mended: vbn needs a charge path
  that completes within the wake-up. The PC clamp's bias vb was
  left without a capacitor: it is cut in power-down and recharged through MB1
  at microamperes, and a 10 x 10 um MIM left it at 0.25 V at the first edge at
  ss_cold.

## Eye measurement

- **The eye's crossing level had no single answer.** The crossing was the
  level at which rising and falling crossings gathered most tightly in phase,
  and on real runs that spread is flat over some tenths of a volt. At ss_cold,
  code 4, it picked 1.79 V and read 0.6525 UI. The crossing is now where the
  mean rising and mean falling traces meet, each transition classified by the
  bit that was sent, and the width counts only the phase in which every sent
  one and every sent zero clears the band. The prbs runs of commit ade620d
  (schematic, drawn blocks extracted) read 0.690, 0.640 and 0.685 UI at tt,
  ss_cold and ff_hot, with the crossing at 67, 58 and 75% of the swing. Moving
  the window by 0.37 and 0.81 UI left each figure unchanged, and taking it
  from the first period of the run (60 UI earlier, 127 or 180 UI long) moved
  the width by at most 0.005 UI and the crossing by at most 16 mV.
- The mean traces show the rising edges crossing mid-swing 15.6 ps ahead of
  the falling ones at ss_cold, 29.7 ps at tt and 41.9 ps at ff_hot, which is
  why the crossing sits above mid-swing. An earlier note said that the rising
  edges arrive later at ss_cold; that reading came from the old crossing.
- **Bits are sliced midway between the levels.** With the tap at full weight
  at ff_hot, code 15, the falling edges come about 70 ps after the rising
  ones and the mean traces meet at 90% of the swing, where the eye width is
  refused. The bits are now decided at the eye centre midway between the one
  and zero levels, as an AC-coupled receiver slices at the signal's mean, and
  the prbs_ffe bench counts its bit errors without judging the eye.
- At 4 Gb/s the eye now reads closed where it has bit errors: 0 UI with 5
  errors at tt and 0 UI with 14 errors at ss_cold, and 0.345 UI with none at
  ff_hot (`make signoff` on commit d232c2d, schematic with the drawn blocks
  extracted).

## Pre-driver stress

Single-edge bench at tt, ss_cold and ff_hot, schematic with the drawn blocks
extracted, on commit b4cd983 (its runs saved every node of the list), with the
figures of `make signoff` on commit d232c2d.

- **Every high-domain device is now judged on the single-edge bench, and the
  static power-down shifter overstresses.** pdshift's cascodes and
  cross-coupled PMOS see 2.49 to 2.66 V (ss_cold to ff_hot) while it switches
  just after DRV_EN rises, and its off side drifts to 2.2 to 2.5 V over the
  run with no current through it. The shifter needs a clamp on its
  intermediate nodes; it is not built yet. Without pdshift, ff_hot still
  misses the settled limit: MNJ reads 2.007 V and MNK 2.001 V before their
  edges' onsets, because J undershoots 0 V and K overshoots VDDH through the
  drivers' gate-drain capacitance, ahead of the pad. tt and ss_cold stay below
  1.93 V without pdshift.

## Model, first cut

The Python model (python/medring/model.py) builds the junction voltage from
exponential rising and falling edges, VL ripple and offset, and jitter, and
its bench sets every parameter from block runs at the corner: an edge run of
the core at code 4 (isolated edges for VL's response, then 16 bits of data for
the edges), a .noise run of the two gate drivers, and one transistor PRBS7
run to compare. The figures below are from check runs of the model bench at
the three corners on commits 3d30af2 and f73b469 and from `make signoff` on
commit d232c2d, every transistor figure from the schematic with the drawn
blocks extracted; a figure of the model says so.

- **Edges fitted on isolated edges were too late on the rise.** After 20 ns
  at one level the rising edge came 45 ps after the falling one at ss_cold,
  while in PRBS7 data the rising edges lead. The delays and time constants
  now come from the 16 bits of data, whose runs are one to three bits long.
- **VL's response to one edge, summed, sent VL's mean far off.** The isolated
  falling edge lifts VL by 59 mV and the loop then undershoots by 46 mV for
  about 20 ns, so the sum over a PRBS7 stream drifted. The transistor runs
  keep VL's mean within 2 mV of its static level, so the model takes its
  ripple about its mean. The model's VL still spans more than the
  transistors' zero level (45 to 285 mV in the model against 156 to 269 mV on
  the transistors at tt), because
  the isolated edge's large-signal response is not the loop's response in a
  data stream.
- **Jitter from the DC trip point was far too large.** Integrated from 10 MHz,
  the gate drivers' noise at their trip point reached 0.15 to 0.40 V, because
  a .noise run applies the chain's full DC gain. The estimate now integrates
  from 1.25 GHz, the data's Nyquist frequency, and gives 0.5 to 3.0 ps rms.
  It is an estimate, and says so wherever it is printed.
- The model's eye is wider than the transistors' (0.79 to 0.85 UI against
  0.64 to 0.69 UI), because its edges do not spread with the pattern.
- The model's vertical opening agrees with the transistors' within 0.3% (tt),
  4.1% (ss_cold) and 0.9% (ff_hot) in `make signoff` on commit d232c2d. With
  the VL capacitor planted at a tenth of its size (the shunt_small_cvl fault,
  MF=2), the model's VL step per falling edge moved from 49 to 326 mV at
  ss_cold, the agreement to 10.4%, and the loop's phase margin to -29 deg,
  which the fault's row catches (check runs of the prbs, model and loop
  benches on a copy of commit 29fbada with the patch applied). With MF=1 the agreement held at 9.8%, so the fault is aimed at
  loop_stability rather than at the model row.

## Open design problems

The rows on the pending list that are still missed, and two that hold with
little margin, with the circuit behind them, as `make signoff` on commit
d232c2d read them (schematic, with the output stage, the tap and the
precharge extracted), and what the recorded runs outside CI found. Attempt 3
is the second cut of the transmit path.

- The pad leaves its rails by up to 54 mV at code 0 (ss_cold) and by 3.6 to
  4.9 mV at code 15, through the kick and gate feed-through while the hand-over
  is in progress, and the junction is forward-biased by up to 46 mV at code 0.
  The single-edge bench reads 31 mV and 31 mV. The excursion depends on the
  hand-over: with GP leading GN by less (a larger first stage in gatedrv_hi)
  it grew to 50 mV at tt and 98 mV at ss_cold.
- The settled stress reads up to 2.029 V on the burst bench (ff_hot, code 15)
  and 2.025 V on the single-edge bench (ff_hot) against 1.98 V. It is M2 at
  the start of a rising edge: YP rises about 2 V above the pad before the pad
  moves, because M2 needs about 1.1 V from source to gate at the edge current
  while PC is lifted back towards 1.2 V through M2's gate capacitance, and the
  gate and kick feed-through that lands before the pad's onset. The peak holds
  under 2.1 V at the locked corners (2.044 V at ss_cold, code 0), but was not
  recorded again at the crossings after the NC clamp change (2.14 V at ss
  with low res and cap on commit d1bf91e; doc/corners.md).
- The static power-down shifter overstresses its cascodes and cross-coupled
  PMOS by up to 2.66 V (ff_hot) while it switches after DRV_EN rises, and MNJ
  and MNK pass 1.98 V at ff_hot before the pad's onset (pre-driver rows).
- At ss_cold, code 15, a drain or well junction on YP, XN or the pad is
  forward-biased by up to 0.359 V on the single-edge bench, 41 mV inside its
  limit, before the first data edge: M2's drain, with the pad above YP, its
  n-well, because YP is landed while the slow pad is still high. In PRBS7
  bursts with EQP = EQN = 15 the tap current slows the fall further, and the
  forward bias reaches 0.4 V and exceeds it with mismatch and after a VL code
  step from 0 to 15 during the burst (failing, no bench in CI).
- In the first burst after a fast supply ramp MHN exceeds 2.1 V at ff_hot and
  at ff, 0 C, while vbn charges (Carry clamp on NC). No bench ramps the
  supplies.
- The eye at ss_cold reads 0.6375 UI against 0.65 UI with the crossing where
  the mean traces meet, at code 4 with DIN from a 30 ps ramp through 100 ohm.
  The rising edges cross mid-swing 15.6 ps ahead of the falling ones and
  spread with the pattern. At code 15 the slow fall closes the eye at every
  corner, and a standard-cell driver on DIN (the kit's buf_4) turns its slower
  edges into skew at the pad that narrows the eye at ss_cold far below the
  limit (both failing, no bench in CI). The 4 Gb/s stretch eye is closed
  at tt and ss_cold, with 5 and 14 bit errors.
- With the tap at full weight at ff_hot, code 15, the falling edges come about
  70 ps after the rising ones, so the mean traces meet at 90% of the swing.
  The bits are still received without error.
- GP against GN holds 20 ps at every corner (14.1 ps at worst) but not under
  mismatch: 2 of 60 samples at tt exceeded it on commit d1bf91e (sigma 3 ps).
- The FFE tap de-emphasises the one level at tt and ff_hot only, and the zero
  level by at most 31 mV anywhere (doc/edge_records.md), and its full scale
  falls 3.4 to 7.0 least weights short.
