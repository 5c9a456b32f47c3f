# Transmit path: carry, hand-over and tap

This note describes the second cut of the pulsed-cascode transmit path, which
replaces the delay-chain pulse generators of the first landing.

## Stack and static levels

The stack is M1 (PMOS, gate GP in DVDD..VDDH), M2 (PMOS cascode, gate PC), M3
(NMOS cascode, gate NC), M4 (NMOS, source VL, gate GN in 0..DVDD), with
mid-nodes YP and XN. M2 sits in its own n-well on YP, M3 in a deep-n-well
p-well on XN, and M4 in a deep-n-well p-well on VL.

| State | GP | GN | PC | NC | YP | XN | Pad |
|---|---|---|---|---|---|---|---|
| One | DVDD | 0 | DVDD | DVDD | VDDH | DVDD | VDDH |
| Zero | VDDH | DVDD | DVDD | DVDD | DVDD | VL | VL |
| DRV_EN low | DVDD | 0 | DVDD | DVDD | VDDH | DVDD | VDDH |

Power-down is the one state. The pad is never left floating, so the first edge
after DRV_EN rises is a full falling edge from VDDH (or none), like any data
edge. The first cut parked GP at VDDH and let the pad float, which made the
first edge start from an unknown level and let gate feed-through push the pad
outside its rails.

The keepers hold the mid-node of the side that is off: MKP (NMOS from DVDD to
YP, gate GP) is on exactly while M1 is off, and MKN (PMOS from DVDD to XN, gate
GN) exactly while M4 is off. Each shares its gate with the main device, so the
keeper and the main device hand over at the same instant. The keepers are also
the landing: on a falling pad edge MKP takes YP to DVDD, on a rising one MKN
takes XN to DVDD. There are no landing pulses and no second carry on NC.

## Carry

The carry is the only pulse. On a rising pad edge PC must sit about one M2
gate-source voltage below DVDD (about 0.7 V) while M1 pulls, so that YP stays
near DVDD while the pad crosses the lower half of the swing. On a falling pad
edge NC must sit about one M3 gate-source voltage above DVDD (about 2.9 V).

Each carry is a fixed charge, not a timed pulse:

- A kick inverter in the domain of the main gate is driven by the same
  penultimate driver node as the main gate (GPB for PC, GNB for NC), so the kick
  node K (or J) moves in the same instant as GP (or GN). K falls from VDDH to
  DVDD when GP falls, J rises from 0 to DVDD when GN rises. The kick inverter is
  about twice as strong as the main gate's final stage against its load, so the
  carry is complete by the time the main device conducts. The PMOS of each
  kick inverter is a high-threshold device because it is off in power-down,
  where the standard device leaked up to 10 uA at ff_hot (an operating
  point of the core with every enable low, schematic, not kept; see
  doc/design_notes.md).
- A MIM capacitor couples K into PC (and J into NC). Its ratio to the gate of
  M2 (M3) sets the depth of the carry, so the depth does not depend on a delay.
- A replica diode of the cascode (PMOS from DVDD to PC, NMOS from NC to DVDD)
  clamps the carry at the cascode's gate-source voltage at the replica current
  density.
- The carry ends from the mid-node. An NMOS from DVDD to PC with its gate on YP
  lifts PC once YP rises past PC by its threshold (with body effect), so PC
  follows YP up as the pad completes its rise, and it ties PC to DVDD once YP is
  at VDDH. A high-threshold PMOS from NC to DVDD with its gate on XN pulls NC
  down once NC - XN passes about 1.3 V, so NC follows XN down as the pad
  completes its fall. Both also bound the cascode's gate-source voltage.
- A hold device (PMOS from DVDD to PC, NMOS from DVDD to NC, always on) returns
  the gate to DVDD between edges. It is of the same device type as the half of
  the stack that carries the edge, so both scale together over corners.
- The reverse kick (K rising, J falling, at the opposite edge) would push PC
  above DVDD or NC below it. A one-way clamp holds each gate at DVDD from that
  side: a PMOS from PC to DVDD whose gate sits one threshold below DVDD, and an
  NMOS from DVDD to NC whose gate sits one threshold above DVDD, each biased by
  a diode replica at a few microamperes; the bias of the PC clamp is cut in
  power-down by PDD. The kick inverter's return device is weaker, so the
  reverse kick is spread over the opposite edge. On the NC side the return
  device MNJ is a twenty-third of MPJ, which spreads the kick over about
  150 ps, the clamp bias vbn is held by 0.8 pF of MIM to DVDD so that it does
  not sag through the clamp's gate, and the clamp MCD is 128 um wide, since
  its overdrive is only NC's dip below DVDD.
- CFP (GPB to YP) and CFN (GNB to XN) cancel the feed-through of the main gates
  and of the kicks into the mid-nodes, and through them into the pad.

## Hand-over

GP and GN come from a matched pair: both shifters are the same
capacitor-coupled latch, take their data from identical gates in the input
buffer (U = V = not DIN, gated by the delayed enable), and drive first driver
stages of the same size (48 um of gate), so the two shifters see the same load.
The later driver stages are scaled to their loads. GP leads GN at both edges:
on a rising pad edge M1 turns on 15 to 18 ps (at the gates' midpoints) before
M4 turns off, and on a falling pad edge M1 turns off 8 to 15 ps before M4
turns on (first edge of each kind, single-edge bench, schematic, CI run of
commit b001f29). Each gate takes about 30 ps to swing, so the two devices still
conduct together about the midpoints and the pad is not left floating. The
overlap current flows from VDDH through the stack into VL for a few
picoseconds and is part of the VL charge budget. The skew row holds
|GP - GN| at the midpoints within 20 ps at every corner.

## Level shifters at power-up and power-down

Each shifter latch has a hold NMOS from its output node H to the latch's own low
rail, gated by the power-down signal in the latch's own domain. The low-domain
shifter takes PDD directly. The high-domain shifters take PDH, which a static
cascoded shifter (cross-coupled PMOS in the high domain, NMOS pull-downs with
DVDD-gated cascodes) makes from PDD. Every shifter is therefore in a defined
state at the operating point of every bench, at every corner. The first cut's
hold PMOS could only pull H to DVDD + |Vtp|, close to the latch's trip point.

In the static shifter the cascode NMOS of the off side sees DVDD + Vtn between
drain and source with no current, and at most DVDD across its oxide.

## Enable timing

The input buffer makes three enables from DRV_EN. The data gate opens at once
and closes a delay after DRV_EN falls. The shifter hold PDD is released at once
when DRV_EN rises and engaged after the data has reached the one state when
DRV_EN falls. The drive enable that gates U, V and the tap decode follows DRV_EN
after the same delay in both directions (about 1.5 ns at tt), so it moves only
after the hold has been released, and an edge under way completes before the
stage returns to the one state.

## FFE tap

Each leg is a current source mirrored from the bias, switched by the tap
decode: P legs from YP to DVDD on a repeated one, N legs from DVDD into XN on a
repeated zero, binary weights 1, 2, 4 and 8. Each N leg has a twin from the same
reference that sinks the same current from VL to VSS. The twin needs headroom
on VL, so at low codes it sinks only part of the N legs' current, and none at
code 0, and the VL loop absorbs the rest. The largest N weight stays below the
current that M4 can sink at code 15 (gate drive DVDD - VL = 1.05 V at tt), so
the zero level stays within reach. The P-side current returns into DVDD. At
EQP = EQN = 15 the macro returns 4.9 to 6.1 mA into DVDD on average over a run
of ones (6.1 to 7.7 mA while the tap is on) at tt, ss_cold and ff_hot, so the DVDD supply must
sink that current for as long as a run of ones lasts; with the FFE off DVDD
sources 1.6 to 3.1 mA (`make dvdd_current`, doc/edge_records.md, schematic of
commit 4ec1d95).

## Known limits of this cut

Figures are from the single-edge bench at tt, ss_cold and ff_hot, codes 0
and 15, FFE off and at EQP = EQN = 15, with the output stage, the tap and the
precharge extracted (see the README for the run).

- The peak stress holds the 2.1 V row at every locked corner, but the settled
  stress reaches about 2.02 V at code 0 against 1.98 V, and the pad leaves its
  rails and the junction is forward-biased by some tens of millivolts at code
  0 (see the README for the run).
- At ss_cold, code 15, M4 and M3 have under 1 V of gate drive. M4 sits in its
  own p-well on VL so that at least its threshold carries no body effect; the
  20 to 80% fall still takes about 165 ps there, and the keeper MKP lands YP
  while the pad is still high, so M2's drain is forward-biased into its n-well
  at the hand-over about 2.8 ns after DRV_EN rises. The single-edge bench reads
  0.359 V there, inside the 0.4 V row. In PRBS7 bursts after the wake-up at
  ss_cold, code 15, with EQP = EQN = 15, the tap current slows the fall
  further, and the forward bias reaches 0.4 V and exceeds it with mismatch. A
  VL code step from 0 to 15 during such a burst takes it beyond 0.4 V while VL
  is still above its new code (failing).
- On single edges from the operating point the hold, replica and clamp devices
  on PC and NC see at most 2.079 V at the locked corners (ff_hot, code 15),
  inside the 2.1 V row, and 2.127 V at sf, beyond it, in the crossed corners
  of commit d1bf91e, before the NC clamp change (doc/corners.md). In the first burst after a fast supply ramp
  the NC hold device MHN exceeds 2.1 V at ff_hot and at ff, 0 C (failing). The
  NC clamp's bias vbn, on 0.8 pF of MIM, charges only through MB2N and stays
  below its operating point for several hundred nanoseconds after the ramp,
  so until then the reverse kick pulls NC below DVDD on each rising pad edge.
- The carry depth is set by a capacitor ratio, but its timing against the
  main gate is not free: a kick 28 to 41 ps late (a kit capacitor on K and J)
  raises the peak stress of M2 at code 0 to 2.43 to 2.48 V, and a kick 17 ps
  early (kick inverters four times as wide) to 2.17 to 2.25 V, against 2.02
  to 2.09 V nominal (`make kick_sweep`, doc/edge_records.md).
- At ss_cold the rising edge has not settled by the second bit of a run, so
  the P legs cannot de-emphasise the one level there, and the N legs move the
  zero level by at most 31 mV at any corner (`make deemphasis`).
