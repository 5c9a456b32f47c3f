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

## Open design problems

These rows are still missed or unmeasured. The circuits in this release are
attempt 1 for each of them, and their figures come from the CI run named in the
README.

- Output-stage stress. On rising pad edges the carry pulse on the 200 um PC gate
  is too deep and returns too late, so M2 |VGS| reaches about 2.7 V at tt, and the
  NC carry leads GN. A lighter M2 or a stronger PC driver, with the pulse timing
  taken from the GP and GN driver stages, is the next step.
- Pad range and junction. The pad overshoots VDDH by about 90 mV and undershoots
  VL by about 80 mV in the single-edge run at tt. The feed-through cancellation
  capacitors need resizing or retiming.
- GP against GN skew is about 35 ps on rising pad edges at tt, against 20 ps.
- The DVDD net current. With the FFE off DVDD supplies only 0.33 mA, because the
  NC pulse clamp and the YP keeper return VDDH current into DVDD. At EQP = 15 the P
  legs would push about 7 mA into DVDD, so the net current would turn negative.
  The twins match the N legs only near code 4.
- The wake-up hand-over is slew-limited at about 35 mV/ns, and VL overshoots its
  code by about 0.27 V at code 15 before the loop takes over. At code 1 VL rises to
  about 0.17 V during BIAS, because keep and dummy currents charge VL before the
  loop is alive.

## Sequencer flow

- **No violation count was read on the first flow run.** The parser took the last
  "Number of violations = 0." line of the route log, and the trailing period failed
  the integer check. The count now comes from `detailedroute__route__drc_errors` in
  5_2_route.json.
- **Slacks came out in seconds.** `sta::worst_slack_cmd` returns SI units. The
  script uses `worst_slack -max` and `-min`, which give nanoseconds.
- **The clock gate's enable is not timed.** OpenSTA treats the path from the gated
  flops back into the and2's enable as a loop and cuts it at the OR gate in front
  of the enable pin, so neither the flow nor the script checks it. From the
  unconstrained arrivals at the fast corner, BIAS_EN falls about 0.5 ns after the
  edge that moves the state to OFF, which can leave a last gated pulse of about
  0.7 ns. This estimate is not checked by a timer and stands on the pending list.
- VL leaves its band right after READY at code 0 (tt and ff_hot), so the wake
  row is refused there. In power-down the keepers park the pad at DVDD, and when
  DRV_EN rises together with READY, M4 dumps the pad and mid-node charge (about
  0.5 pC) into VL. VL steps by about 13 mV and spikes past 20 mV for a moment
  while READY is already high. Raising DRV_EN a cycle before READY, or parking
  the pad near VL, are the candidate fixes.

## Stress, attempt 2

A second attempt at the output-stage stress was run in a scratch copy of this
release at tt and has not landed yet, because every row would have to be rerun
at every corner. Its changes, in the device lists of the transmit path:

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

Note that benches/edge.sp feeds the pulse generators through ideal delay lines,
which take their input load off UH and VR, so its zero-skew case is not exactly
the timing of the pre-driver netlist.
