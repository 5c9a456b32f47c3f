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
     - Rows stress_peak and stress_settled on the burst bench at codes 0 and 15.
       Single-edge run of outstage and predriver with the pulse onset swept by 20 ps
       each way, recorded at tt in doc/edge_stress.md.
   * - DR-2
     - ss_cold, code 15: the op-amp sits at its low rail while VL is low, VL
       overshoots by 0.24 to 0.9 V after the precharge and cannot settle by READY.
     - serious
     - A comparator in the precharge block stops the fast source one code short.
       The op-amp output is clamped just below the shunt threshold while VL is
       low. BIAS lasts 20 ns, CHARGE and SETTLE 24 ns each.
     - Row wake on the burst bench at codes 0 and 15. The recorded wake-up after a
       20 ns power-down is not made yet.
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
       data running. The sweep of that edge by 300 ps each way is not recorded yet.
   * - DR-5
     - ss_cold, code 4: the N-side FFE current returns through M4 into VL and lifts
       it by 0.27 V in a six-zero run.
     - serious
     - Each N leg has a twin that sinks the same current from VL to VSS.
     - A prbs run with EQP = EQN = 15 at ss_cold and ff_hot is not recorded yet.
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
       static zero YP stays at 1.890 V. A static run kept as a bench is not built
       yet and stands on the pending list.
   * - R2-2
     - Power-down with the host still sending an idle pattern: DRV_EN low parks
       only GP and GN, so input buffers, level shifters and pulse generators keep
       switching, about 24 uA for a single 10 fF node.
     - serious
     - DIN and DPOST are gated in the input buffer once a delay chain after
       DRV_EN falls has let the last edge complete. In the precharge block DIN
       enters only a NAND gated by DRV_EN.
     - Row pd_current on the pd bench, which runs with DIN and DPOST toggling at
       2.5 Gb/s and CLK running: 4.82 uA at ff_hot, schematic, in the CI run of
       commit f02e6aa.
   * - R2-3
     - EQN = 15, code 15, DIN = DPOST = 0 during wake-up: the N-leg twins sink
       their current from VL while M4 is off, and hold VL near 0 V against the
       precharge.
     - serious
     - The tap decode forces every leg and twin off while DRV_EN is low.
     - Run once on the schematic (leaves of commit 8903bc6) in a scratch deck at
       ff_hot in power-down with every EQ bit high
       and both inputs toggling: VL's source carried 63 pA. The burst run with
       EQP = EQN = 15 during wake-up is not built yet and stands on the pending
       list.
   * - R2-4
     - READY rises while VL is still 100 mV off and VL enters its band only later;
       the plan's definition reads the later time and passes, although data-valid
       was false in between.
     - serious
     - The wake-up figure is refused, and the row fails, when VL lies outside
       20 mV of its final value at READY or leaves that band before the first
       data edge.
     - Tests of the wake-up measurement with VL settling after READY and leaving
       its band after READY. The burst run with data from READY is not built yet
       and stands on the pending list.
   * - R2-5
     - A 10 ns EN pulse sets the synchroniser, then the clock gate cuts the edge
       that moves the state, so BIAS_EN can set with the state still OFF and the
       clock stopped.
     - serious
     - The clock gate is also enabled while either synchroniser flop is high, so
       a captured request is always clocked through to BIAS and back to OFF.
     - The sequencer bench (seqbench, rows seq_bench and seq_reset) with EN pulses
       of 1 to 10 ns at eight clock phases, in Verilator and Icarus. The test on
       the gate-level netlist is not built yet and stands on the pending list.
