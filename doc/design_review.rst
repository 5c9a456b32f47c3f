Design review
=============

Before design work the plan went through a review that took only the
requirements and the plan as input, with no part in writing either. Each finding
below came with a failing case worked through step by step, without simulation,
and the plan was changed for every one of them. No
requirement was eased. The last column names the bench row or recorded run that
covers the finding in this release, and says where that is still missing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - ff_hot, a falling edge: the NMOS cascode conducts only once XN has dropped a
       threshold below its gate, so it sees about 2.5 V while the pad is still high.
       The PMOS cascode does the same on rising edges at code 0.
     - serious
     - Both cascode gates move on every edge. The carrying cascode gets a threshold
       plus overdrive, the cascode that turns off gets one replica threshold so its
       mid-node lands at DVDD.
     - Rows stress_peak and stress_settled on the burst bench at codes 0 and 15,
       and the project's edge rows on the single-edge bench (see RV-1 below).
   * - DR-2
     - ss_cold, code 15: the op-amp sits at its low rail while VL is low, VL
       overshoots by 0.24 to 0.9 V after the precharge and cannot settle by READY.
     - serious
     - A comparator in the precharge block stops the fast source one code short.
       The op-amp output is clamped just below the shunt threshold while VL is
       low. BIAS lasts 20 ns, CHARGE and SETTLE 24 ns each.
     - Row wake on the burst bench at codes 0 and 15, and the recorded
       wake_short_powerdown run (`make burst_records`, doc/burst_records.md),
       which wakes again after 20 ns of power-down.
   * - DR-3
     - ff_hot, power-down with CLK running: the flops' clock pins alone draw about
       90 uA, and d_cosim shows no current.
     - serious
     - No flop is clocked in OFF. CLK enters through one kit and2 enabled by EN or
       a state other than OFF, simulated from the kit's SPICE in the pd bench.
     - Row pd_current on the pd bench at ff_hot, with CLK running.
   * - DR-4
     - ff_hot, code 0: DRV_EN falls a few hundred picoseconds after a data edge and
       cuts its pulse, leaving YP near 2.3 V with the pad at 0 V.
     - serious
     - DRV_EN low parks GP and GN, engages the mid-node clamps at once and leaves
       the pulse generators armed. The clamps are the mid-node keepers, gated by
       GP and GN, so they hold YP and XN at DVDD as soon as both gates are parked,
       and no separate clamp control crosses into the high domain.
     - Rows stress_peak and stress_settled on the burst bench, which drops EN with
       data running, and the recorded sweep of a data edge from 300 ps before to
       300 ps after DRV_EN falls (`make powerdown_sweep`, doc/edge_records.md).
   * - DR-5
     - ss_cold, code 4: the N-side FFE current returns through M4 into VL and lifts
       it by 0.27 V in a six-zero run.
     - serious
     - Each N leg has a twin that sinks the same current from VL to VSS.
     - Rows ffe_bit_errors and ffe_vl_error on the prbs_ffe bench at every corner.
   * - DR-6
     - Any corner, a falling edge: GP feed-through lifts the floating pad 9 to
       13 mV above VDDH, and GN kicks it below VL on rising edges.
     - serious
     - Short break-before-make gap with the carrying cascode already pulsed, or
       feed-through cancellation.
     - Rows pad_range and junction_reverse on the burst bench at codes 0 and 15.
   * - DR-7
     - ff_hot, code 0: the data current into VL is 0.97 mA, not 0.6 mA, and with
       the keep current through a 25 ohm shunt VL is 41.5 mV.
     - serious
     - Shunt at most 12 ohm at ss_cold, the code-0 floor as its own budget line.
     - Row vl_error at every code, with vlmean printing the shunt current.
   * - DR-8
     - ss_cold, code 1: the shunt is in triode and the loop gain is 40 times lower
       than at code 15, so the data-start step takes 1.7 us to settle.
     - serious
     - Loop budgeted per code (5 MHz at code 1, 20 MHz from code 4 up), dummy data
       load in the precharge block, vlmean runs of at most 200 ns.
     - Row loop_stability on the loop bench at codes 1, 4 and 15, which also prints
       the crossover, and row vl_error at code 1.
   * - DR-9
     - vlmean is about 80% of a CI pass, and its time rested on a guessed
       simulation rate.
     - minor
     - Measure CPU seconds per simulated nanosecond and cap run lengths.
     - The bench CPU times recorded in doc/cpu_time.md.

Second reading of the plan
--------------------------

A second reading of the plan and the specification, again without simulation,
found five more cases. Each was worked through on the first cut as below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - ff_hot, code 4, DIN held at 1: nothing holds the off-side mid-node XN, and
       the leakage of M3 from the pad lifts it past 1.98 V on M4 within some
       hundreds of nanoseconds, longer than any bench holds a level.
     - serious
     - Keepers gated by the main devices' gates (MKP by GP, MKN by GN) hold the
       off-side mid-node at DVDD while the output is static. They also clamp both
       mid-nodes in power-down, when GP sits at VDDH and GN at 0.
     - Run once on the schematic in a scratch deck at ff_hot with VL = 0.75 V
       (leaves of commit 8903bc6): after 3 us of static
       one XN stays at 1.890 V (M3 |VDS| 1.89 V, M4 1.14 V), and after 3 us of
       static zero YP stays at 1.890 V. Kept as the recorded static_midnode
       run (`make static_midnode`, doc/burst_records.md): 3 us of each level at
       ff_hot, code 15, with YP and XN drifting by at most 13 uV.
   * - R2-2
     - Power-down with the host still sending an idle pattern: DRV_EN low parks
       only GP and GN, so input buffers, level shifters and pulse generators keep
       switching, about 24 uA for a single 10 fF node.
     - serious
     - DIN and DPOST are gated in the input buffer once a delay chain after
       DRV_EN falls has let the last edge complete. In the precharge block DIN
       enters only a NAND gated by DRV_EN.
     - Row pd_current on the pd bench, which runs with DIN and DPOST toggling at
       2.5 Gb/s and CLK running: 6.33 uA at ff_hot against 10 uA in `make
       signoff` on commit d232c2d with the drawn blocks extracted, the same
       figure as in the CI runs of commits b001f29 (schematic only) and 0bc935a
       (drawn blocks extracted), after the kick inverters' PMOS became
       high-threshold devices (13.1 uA in the CI run of commit 5025b06).
   * - R2-3
     - EQN = 15, code 15, DIN = DPOST = 0 during wake-up: the N-leg twins sink
       their current from VL while M4 is off, and hold VL near 0 V against the
       precharge.
     - serious
     - The tap decode forces every leg and twin off while DRV_EN is low.
     - Run once on the schematic (leaves of commit 8903bc6) in a scratch deck at
       ff_hot in power-down with every EQ bit high
       and both inputs toggling: VL's source carried 63 pA. The recorded
       ffe_wake run (`make ffe_wake`, doc/burst_records.md) wakes in 77.4 to
       77.6 ns at every corner with EQP = EQN = 15 and no bit errors.
   * - R2-4
     - READY rises while VL is still 100 mV off and VL enters its band only later;
       the plan's definition reads the later time and passes, although data-valid
       was false in between.
     - serious
     - The wake-up figure is refused, and the row fails, when VL lies outside
       20 mV of its final value at READY or leaves that band before the first
       data edge.
     - Tests of the wake-up measurement with VL settling after READY and leaving
       its band after READY. The recorded data_at_ready run (`make
       data_at_ready`, doc/burst_records.md) sends data from the clock edge that
       raises READY: VL is within 5 mV of its burst mean at READY and there are
       no bit errors at any corner.
   * - R2-5
     - A 10 ns EN pulse sets the synchroniser, then the clock gate cuts the edge
       that moves the state, so BIAS_EN can set with the state still OFF and the
       clock stopped.
     - serious
     - The clock gate is also enabled while either synchroniser flop is high, so
       a captured request is always clocked through to BIAS and back to OFF.
     - The sequencer bench (seqbench, rows seq_bench and seq_reset) with EN pulses
       of 1 to 10 ns at eight clock phases, in Verilator and Icarus, and the same
       bench on the routed netlist in Icarus (row seq_gate_bench), which found
       the enable dipping at the synchroniser's hand-over; the OR now takes a
       hold flop in place of the two stages (doc/design_notes.md, Sequencer
       flow).

Review of the first landing
---------------------------

After the first cut landed, its netlists, benches, measurement code, sequencer
and CI were read again, with short single-block simulations at tt (ss_cold and
ff_hot where stated). The transmit path was rebuilt from these findings. Where
a row below is still missed, it stands on the pending list with its figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - tt, rising edges: the PC carry ended on a delay chain about 100 ps after
       YP reached 3.4 V, so M2 saw 2.44 to 2.69 V, and a 20 ps shift of the
       pulse moved the stress by about 0.5 V.
     - serious
     - The carry is a fixed charge from a kick inverter on the same driver node
       as GP, clamped by a replica of M2 and ended by the hold and by a
       clamp from YP (see doc/transmit_scheme.md).
     - Rows edge_stress_peak and edge_stress_settled on the single-edge bench
       at every corner, codes 0 and 15, FFE off and on, and the recorded sweep
       of the kick timing by 40 ps each way (`make kick_sweep`,
       doc/edge_records.md), which exceeds the peak row and stands on the
       pending list.
   * - RV-2
     - tt, rising edges: the NC landing acted as a second carry (NC 2.77 V,
       XN 1.96 V) and forward-biased drains on XN.
     - serious
     - No landing pulse. The keepers land the mid-nodes, a one-way clamp holds
       NC at DVDD against the reverse kick, and a high-threshold PMOS limits
       NC - XN.
     - Rows edge_stress_peak, edge_carry_stress and edge_well_forward.
   * - RV-3
     - tt, code 0: the pad floated in the break-before-make gap and reached
       -49 mV, and +88 mV on falling edges.
     - serious
     - Power-down is the one state, so the pad is never left floating. The
       device that turns on leads by a few picoseconds, and CFP and CFN stay to
       cancel the gate and kick feed-through.
     - Rows pad_range and junction_reverse (burst) and edge_pad_range and
       edge_junction (single edges).
   * - RV-4
     - tt, GP lagged GN by about 40 ps on rising edges; the low shifter had DC
       pull-downs that the high one lacked.
     - serious
     - Both shifters are the same cell fed from identical gates; drivers scaled
       to their loads.
     - Row edge_skew at every corner.
   * - RV-5
     - tt, code 15, EQN = 15: voltage-driven N legs beat M4, the zero level
       reached 1.76 V, and VL or DVDD had to source or sink several milliamperes.
     - serious
     - Current-defined legs: the weight selects a bias current, one mirror per
       side sets the leg current, and the twin is mirrored from the N reference
       at 0.9 of the leg. The N range (2 mA) is what M4 sinks at ss_cold, code
       15.
     - Rows ffe_bit_errors and ffe_vl_error on the prbs_ffe bench, and the edge
       rows at EQP = EQN = 15.
   * - RV-6
     - Well junctions on YP and XN were missing from the schematic.
     - minor
     - Well capacitance estimated in the core level until the output stage was
       drawn; now extracted with it (M2's n-well on YP to the substrate, the
       p-wells of M3, M4 and MKP to their deep n-well on VDDH).
     - Every bench of the core, on the extracted output stage.
   * - RV-7
     - The start-up bench measured against the bias's own final current, so a
       dead bias passed.
     - serious
     - The final bias current is held to its design range and a consumer's
       current is timed.
     - Row bias_startup and the planted fault that cuts the start-up path.
   * - RV-8
     - ss_cold, code 15: the op-amp clamp sat far below the shunt's threshold;
       DRV_EN rose with READY and dumped the pad into VL.
     - serious
     - Clamp from a shunt replica, keep current from the end of BIAS, DRV_EN two
       cycles before READY.
     - Row wake on the burst bench at every corner, codes 0 and 15.
   * - RV-9
     - tt, code 4: a tap shifter converged in the wrong state, because its hold
       PMOS stopped at DVDD + |Vtp|.
     - serious
     - Each shifter's hold is an NMOS to its own low rail, gated by PDD or by
       PDH from a static shifter.
     - Row edge_shifters, from the bench's operating point, at every corner.
   * - RV-10
     - Mutations of the measurement code (settling window, onset threshold,
       deleted terms, VL band, pad start time, a mapped net) passed every test.
     - serious
     - Cases that catch each mutation, onsets only on complete driven edges, and
       the masked share printed and bounded.
     - pytest, and row stress_masked on the burst bench.
   * - RV-11
     - ff_hot: the power-down figure added signed supply currents.
     - minor
     - The sum of each supply's current magnitude.
     - Row pd_current. The synthesised sequencer in the pd bench is not built
       yet and stands on the pending list.
   * - RV-12
     - CI took 478 CPU-minutes, 88% of it in vlmean.
     - serious
     - KLU in vlmean only, its operating point with the loop on, a shorter
       lead-in checked against 80 ns, fewer static devices in the DAC tree.
       The drawn blocks' extracted netlists have their fingers merged, one
       instance per device.
     - doc/cpu_time.md from the CI run.
   * - RV-14
     - The leaf schematics were written by a generator; the single-edge deck used
       ideal delays and an ideal VL; `make burst` needed an uninstalled package.
     - serious
     - Each .sch is its own source; the single-edge bench uses the real core;
       `make burst` and `make test` install the Python packages they import.
     - The leaves in xschem/, benches/edge.sp, the Makefile.

Review of the second transmit scheme
------------------------------------

The scheme of doc/transmit_scheme.md was reviewed before it was built into the
leaves, by a reviewer who took only the specification, the plan and the note,
and who ran the scratch netlists of the scheme at tt, ss_cold and ff_hot. Its
findings:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T-1
     - ss_cold: PDH from the static shifter released about 4 ns after PDD, after
       the drive enable, so the high shifter lost the first edge and M1 and M4
       conducted together for about 2 ns.
     - serious
     - The static shifter's cross-coupled PMOS is long and weak and its output
       is taken from the pulled-down side through a high-threshold inverter, so
       PDH releases within about 0.6 ns at ss_cold. The drive enable follows
       DRV_EN through eight delay stages.
     - Row edge_hold_release, the gap between PDH releasing and the drive
       enable, at every corner.
   * - T-2
     - Code 0: the carry followed the main gate, so YP and XN moved before the
       cascode conducted (2.16 V at tt).
     - serious
     - Kick inverters of twice the main gate's strength, so the carry is complete
       as the main device conducts.
     - Rows edge_stress_peak and edge_stress_settled.
   * - T-3
     - ss_cold, code 15: M4 has about 0.35 V of overdrive, and a lone zero did
       not reach 10% of the swing.
     - serious
     - M4 in a deep-n-well p-well tied to VL, so its threshold carries no body
       effect at high codes; M4 at 200 um; a PMOS that holds NC at XN plus about
       1.3 V through the edge instead of a fixed time constant.
     - The fall time and lone-zero depth printed by the single-edge bench; row
       function on the burst bench at ss_cold, code 15.
   * - T-4
     - ss_cold, code 15: MKP took YP to DVDD while the pad was still high,
       forward-biasing M2's drain by 0.67 V.
     - moderate
     - Slower keepers are traded against the landing; the bench prints the
       largest forward bias of any drain or well.
     - Row edge_well_forward.
   * - T-5
     - tt, DRV_EN falling mid-edge: the hold engaged before the last edge
       reached GP and GN, leaving both M1 and M4 off and the pad at VDDH +
       153 mV.
     - serious
     - The hold PDD is the NOR of DRV_EN and the drive enable delayed by four
       stages, so it engages only after the stage has reached the one state,
       which is also the state the hold forces.
     - The burst bench drops EN with data running, and the recorded sweep of a
       data edge about DRV_EN falling (`make powerdown_sweep`,
       doc/edge_records.md): the stage reaches its one state 0.37 to 3.21 ns
       after DRV_EN falls at every point.
   * - T-6
     - Code 0: the twin has no headroom (VL near 0 V), so the shunt absorbs
       almost all of the N-leg current.
     - moderate
     - The N range is kept at 2 mA, and the shunt absorbs it at low codes.
     - Row ffe_vl_error at code 0.
   * - T-7
     - ss_cold, code 15: M4 sinks only 2 mA, so a legal N weight could exceed it
       and the de-emphasis depends strongly on the code.
     - moderate
     - N range bounded to 2 mA at EQN = 15. A reference from a replica of M4 is
       not built.
     - Rows ffe_bit_errors at codes 0 and 15, and the recorded de-emphasis
       against code and weight (`make deemphasis`, doc/edge_records.md), which
       shows almost no effect on the zero level and stands on the pending list.
   * - T-8
     - The unsigned skew row passed a 19 ps break-before-make; the overlap
       charge went into VL.
     - minor
     - The single-edge bench prints which gate leads on each edge; the overlap
       charge is in the VL figures.
     - Row edge_skew, and rows vl_error and ffe_vl_error.
   * - T-9
     - The static shifter's off-side cascode sees 2.2 to 2.3 V between drain
       and source with no current.
     - moderate
     - Not fixed in this release.
     - Listed on the pending list.
   * - T-10
     - The reverse kick pushed PC to 2.26 V and NC to 1.26 V, and the bench left
       out the devices on PC and NC.
     - minor
     - One-way clamps biased one threshold from DVDD; the hold, replica and
       clamp devices are in their own stress figure.
     - Row edge_carry_stress.

Review of the third landing
---------------------------

After the output stage, the tap and the precharge were drawn and extracted,
the netlists, layouts, measurement code and documents were read again, with
the single-edge bench at ss_cold and ff_hot with every node saved, the prbs
bench at tt and ss_cold, the tap's leg bench at the three corners, and trial
edits on copies. RV-13 is the sequencer finding of the first landing's review,
which is covered with the sequencer's reference bench. The rows whose fix
belongs to the next cut of the transmit path say so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-13
     - A one-flop synchroniser, LOOP_EN low during BIAS, and EN dropped during
       CHARGE (READY and DRV_EN raised with EN low) each passed the sequencer
       bench.
     - serious
     - A cycle model of the state table inside the bench, compared with every
       output and the clock gate's enable 1 ns after every CLK edge; 240 EN
       drops at eight phases over every state; EN to READY held to 74 to 78 ns,
       the window that the state table gives; a watchdog on every wait; and a
       count of unknown outputs at every edge after reset in Icarus. In check
       runs of seqbench on scratch copies of the RTL with each slip, the bench
       counts 2547, 2445 and 392 failures, where it
       counted 0, 1 and 0 (LOOP_EN high during BIAS stands for the second,
       since LOOP_EN is low during BIAS by design).
     - Rows seq_bench and seq_reset, and the planted logic fault
       seq_one_flop_sync, caught by seq_bench.
   * - RV-15
     - ss_cold, 2.5 Gb/s, code 4: the crossing search was flat over 0.3 V and
       picked 1.79 V, where the eye read 0.6525 UI. Where the mean rising and
       falling traces meet (2.05 V, 58% of the swing) it reads 0.64 UI.
     - serious
     - The crossing is where the mean rising and mean falling traces meet,
       each transition classified by the bit that was sent. The levels are
       means over the central 20% of the UI, and the width is the longest run
       of phase in which every sent one lies above the crossing plus 20% of the
       swing and every sent zero below it less 20%. A crossing within 10% of
       the swing of a level is refused.
     - pytest (linear edges, late rising edges, alternating jitter, a
       pattern-dependent delay, a crossing low in the swing, a crossing near a
       level and a record of rising edges only, each tight enough to tell a
       band of half or twice the width apart), and row eye_width at every
       corner, now on the pending list at ss_cold.
   * - RV-16
     - 4 Gb/s: the eye read 0.245 UI at ss_cold with 14 bit errors in 127 bits,
       and a lone one stopping at 15% of the swing counted as open eye.
     - serious
     - As RV-15: each trace is judged by its sent bit, so a wrong bit closes
       the eye. The prbs bench's bit errors have their own row.
     - pytest (the lone one reads 1 error and 0 UI), and row prbs_bit_errors at
       every corner.
   * - RV-17
     - ff_hot, code 0: the feed-through of GNB through CFN and of GPB into GP
       and K overstresses M3 and M2 5 to 72 ps before the pad's 10% onset, in
       the settled window.
     - serious
     - Time each feed-through with the device it serves. Not built yet.
     - Not built yet. Rows stress_settled and edge_stress_settled stand on the
       pending list.
   * - RV-18
     - ss_cold, code 0, the rising edge after a lone zero: M4 lets go about
       60 ps before M2 conducts, and the pad and junction reach -41 and -36 mV.
     - serious
     - Separate the PC carry, the NC reverse kick and M4's turn-off in time.
       Not built yet.
     - Not built yet. Rows pad_range, junction_reverse, edge_pad_range and
       edge_junction stand on the pending list.
   * - RV-19
     - ff_hot, code 15: the reverse kick pulls NC to 1.576 V while the clamp
       bias vbn sags through MCD's gate, and MHN sees 2.204 V.
     - serious
     - A 20 x 20 um MIM from vbn to DVDD, the J return device MNJ halved so the
       reverse kick spreads over about 150 ps, and the clamp MCD doubled
       (carry clamp attempts 1 to 3, doc/design_notes.md). The PC clamp's bias
       is cut in power-down and was left without a capacitor.
     - Row edge_carry_stress at every corner, codes 0 and 15, FFE off and on.
   * - RV-20
     - ff_hot: MPK, the last PMOS of gatedrv_hi, MNJ and MNK reach 2.00 to
       2.04 V, and no row judged them.
     - serious
     - Every device with a terminal on VDDH, GPB, GP, K, J, PC or NC, the last
       stages of the low-side drivers and the clamp bias are judged on the
       single-edge bench. The overshoots themselves are removed with RV-17,
       not built yet.
     - Rows edge_predriver_peak and edge_predriver_settled at every corner,
       codes 0 and 15, FFE off and on; both missed and on the pending list,
       set by the static power-down shifter (up to 2.66 V at ff_hot in `make
       signoff` on commit d232c2d, schematic with the drawn blocks extracted).
   * - RV-21
     - ff_hot: the first window of the single-edge bench ran up to the first
       data edge and took the falling edge after DRV_EN as settled.
     - minor
     - The edge after DRV_EN rises has its onset like a data edge.
     - tests/test_edge.py, on a synthetic run folder.
   * - RV-22
     - The tap's full scale is 3.4 to 7.0 least weights short: the mirrors have
       no headroom at full weight and the N least weight is eight times weaker
       than the P one.
     - serious
     - A new current plan for the tap. Not built yet.
     - Not built yet. Row tap_full_scale of signoff/ffetap.toml stands on the
       pending list.
   * - RV-23
     - Mirror references drawn with other fingers than their outputs (ratio 109
       instead of 90 at ss_cold).
     - moderate
     - Every reference with the finger and length of its output. Not built yet.
     - Not built yet. Row tap_full_scale.
   * - RV-24
     - Four slips passed every test: the eye height from the mean levels, M1's
       source mapped to YP in post.py, the junction read from the pad, and the
       crossing search narrowed to 30 to 70% of the swing.
     - moderate
     - A case for each.
     - pytest: the inner opening with a lone one at 80%, a GP dip that only M1
       sees from VDDH, a junction dip that the pad does not share, and crossings
       at 12% and 25% of the swing that must be measured.
   * - RV-25
     - Documents named the wrong run in five places, and RV-13 had no row here.
     - minor
     - Each corrected.
     - README.md, doc/corners.md, doc/burst_records.md, doc/design_notes.md
       and this table.
   * - RV-26
     - Carry and junction rows, the tap twin and the eye were claimed beyond
       their conditions, and VBN's tap load and CLK's frequency were left out.
     - minor
     - Conditions stated, tap added to the start-up bench.
     - Row bias_startup, pending list.
