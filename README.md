# medring

medring is a sky130 driver macro for a depletion-mode silicon microring modulator
in a burst-mode optical transmitter. It drives the ring's cathode from a low rail
VL up to VDDH = 2 x DVDD with the anode grounded at the pad, so the ring sees more
than 3 V of reverse-bias swing at 2.5 Gb/s from a 1.8 V supply. Every device is a
1.8 V thin-oxide transistor. The output is a stack of four devices whose cascode
gates are pulsed on every edge, so that each device stays near DVDD once the pad
has settled. The macro powers down between bursts and wakes in under 100 ns under
the control of a SystemVerilog sequencer.

```
 DIN, DPOST --> predriver ---GP,PC---> outstage --> RING_K --[150f]--+-- 100R --[50f]-- anode (VSS)
                inbuf, lvlshift  GN,NC   M1 M2 | M3 M4                pad      junction
                pdshift, gatedrv          YP   XN
                pulsegen, tapdrv --TP,TN--> ffetap (current legs on YP and XN, twin on VL)
 EQP, EQN ------------------------------> ffetap (weight selects the leg current)
 VLCODE --> vldac --> opamp --> shunt --> VL (40 pF MIM) <-- precharge (fast, keep, dummy) <-- bias
 CLK, RST_N, EN --> and2 --> sequencer (d_cosim) --> BIAS_EN, LOOP_EN, PRE_EN, DRV_EN, READY
```

The cascode carry is a fixed charge kicked into PC and NC from the same driver
node as the main gate, and ended from the mid-node; the keepers land the
mid-nodes at DVDD, and power-down holds the stack in its one state. The scheme
and its known limits are in doc/transmit_scheme.md.

CLK runs at 250 MHz, the period for which the sequencer's flow is timed. The
sequencer counts CLK cycles (two in its synchroniser, then five in BIAS, six
in CHARGE and six in SETTLE), so the wake-up figure below holds at 250 MHz and
grows in proportion to the clock period.

## Results

Every figure below comes from ngspice through `signoff run`, in the run named
under the tables. The output stage, the FFE tap and the precharge are drawn
(layout/, doc/layout.md) and simulated from their extracted layouts
(capacitance only, each device's fingers merged); every other block is
simulated from its schematic (xschem leaves with junction areas, hand-written
SPICE above them with estimated wire loads between blocks). signoff prints
such mixed rows as "on the schematic". The model row compares the Python
model with one transistor run of the same core.

| Row | Limit | Worst over tt, ss_cold, ff_hot | At | Status |
|---|---|---|---|---|
| Swing at the junction, PRBS7, 2.5 Gb/s, code 4 | >= 3.0 Vpp | 3.18 Vpp (tt 3.38) | ss_cold | met |
| Eye width at 20% of swing, 2.5 Gb/s, code 4, DIN from a 30 ps ramp through 100 ohm | >= 0.65 UI | 0.6375 UI (tt 0.695, ff_hot 0.69) | ss_cold | missed |
| Bit errors, PRBS7 at 2.5 Gb/s, FFE off | 0 | 0 | every corner | met |
| Bit errors after wake-up, PRBS7 burst, codes 0 and 15 | 0 | 0 | every corner | met (function_tt and function) |
| Bit errors, PRBS7 with EQP = EQN = 15, codes 0 and 15 | 0 | 0 | every corner | met |
| Wake-up, EN to data-valid with VL settled | <= 100 ns | 77.6 ns | ss_cold, code 15 | met |
| Peak device stress, burst | <= 2.1 V | 2.044 V (tt 2.032) | ss_cold, code 0 | met |
| Settled device stress, burst | <= 1.98 V | 2.029 V (tt 2.013) | ff_hot, code 15 | missed |
| Peak and settled stress, single edges, FFE off and on | <= 2.1 V, <= 1.98 V | 2.029 V, 2.025 V | tt, ff_hot | peak met, settled missed |
| Stress on the carry's hold, replica and clamp devices, single edges from the operating point | <= 2.1 V | 2.079 V (tt 2.046) | ff_hot, code 15 | met on single edges, missed after power-up |
| Peak and settled stress, pre-driver high domain | <= 2.1 V, <= 1.98 V | 2.661 V (tt 2.581) | ff_hot, pdshift | missed |
| Pad within 0 V and VDDH | >= 0 V | -0.054 V (tt -0.015) | ss_cold, code 0 | missed |
| Junction reverse bias | >= 0 V | -0.046 V (tt -0.011) | ss_cold, code 0 | missed |
| Forward bias of a junction on YP, XN or the pad, single edges | <= 0.4 V | 0.359 V | ss_cold, code 15 | met on single edges, missed in bursts at code 15 with EQP = EQN = 15 |
| GP against GN at their midpoints | <= 20 ps | 14.1 ps | tt | met |
| Mean VL against code, 16 codes, 3 mismatch samples | <= 40 mV | 27.2 mV | ff_hot, code 0 | met |
| Mean VL against code with EQP = EQN = 15 | <= 40 mV | 33.0 mV | ff_hot, code 0 | met |
| Power, 2.5 Gb/s PRBS7, FFE off | <= 30 mW | 20.6 mW | tt | met |
| Power-down current, CLK and data running | <= 10 uA | 6.33 uA | ff_hot | met |
| VL loop phase margin, codes 1, 4, 15 | >= 45 deg | 52.9 deg | tt, code 15 | met |
| Bias start-up to 90%, regulator, precharge and FFE tap on VBN | <= 20 ns | 7.74 ns (tt 5.79, ff_hot 4.88) | ss_cold | met |
| Model against transistors, vertical eye opening | <= 10% | 4.1% (tt 0.3%) | ss_cold | met (model) |
| Eye width at 4 Gb/s (stretch) | >= 0.5 UI | 0 UI with 5 bit errors (ss_cold 0 UI with 14, ff_hot 0.345 UI with none) | tt | missed, gates nothing |
| FFE gain on the model with an asymmetric-edge ring (stretch) | >= 20% | not built | | open, gates nothing |
| Sequencer bench failures and reset unknowns | 0 | 0 and 0 | RTL | met |
| Sequencer netlist against the cycle model, failures and unknowns | 0 | 0 and 0 | routed netlist | met |
| Sequencer flow: setup, hold slack, route violations | >= 0, >= 0, 0 | 0.38 ns, 0.22 ns, 0 | slow and fast Liberty | met |
| Clock gate at turn-off: shut before the next edge, last pulse's width slack | >= 0 | 1.64 ns, 0.55 ns | slow and fast Liberty | met |

The eye figures come from the prbs bench at VL code 4, with DIN and DPOST
driven by 30 ps ramps through 100 ohm. The eye is measured against the bits
that were sent: the crossing is where the mean rising and falling traces meet,
and a wrong bit closes the eye. Its earlier figure at ss_cold, 0.6525 UI and
met, came from a crossing search that took the level where the crossings
gathered most tightly, which was flat over some tenths of a volt. The prbs run
of commit ade620d at ss_cold, read by that search at 0.6525 UI, reads 0.640 UI
where the mean traces meet (58% of the swing). Under the prbs bench's
conditions the rising edges cross mid-swing 15.6 ps ahead of the falling ones
at ss_cold and 30 to 42 ps at tt and ff_hot (doc/design_notes.md, Eye
measurement). Under two other conditions the eye fails, and no bench in CI
runs either:

- At code 15 the eye is closed at every corner. The fall is slow with M4's
  gate drive of DVDD less VL, so the mean traces meet high in the swing.
- With a standard-cell driver on DIN, such as the kit's buf_4, the eye at
  ss_cold, code 4, is far narrower than from a 30 ps ramp. The input path
  turns DIN's slower edges into skew between the pad's rising and falling
  edges, which lifts the crossing. The driver of DPOST does not move it.

The stress on the carry's hold, replica and clamp devices is read on single
edges that start from an operating point. In the first burst after a fast
supply ramp (every supply from 0 V in 10 ns, code 15, FFE off, PRBS7 from
READY) the NC hold device MHN exceeds 2.1 V at ff_hot and at ff, 0 C
(failing). The NC clamp's bias vbn sits on 0.8 pF of MIM and charges only
through MB2N, so for several hundred nanoseconds after the ramp it stays below
its operating point, and until then the reverse kick pulls NC below DVDD on
each rising pad edge. No bench in CI ramps the supplies.

The forward bias of the stack's junctions is also read on single edges. In
PRBS7 bursts after the wake-up at ss_cold, code 15, with EQP = EQN = 15, M2's
drain (the pad) is forward-biased into its n-well YP up to the 0.4 V limit and
beyond it with mismatch, and a VL code step from 0 to 15 during such a burst
takes it beyond 0.4 V (failing). M4 has under 1 V of gate drive at code 15,
the keeper MKP lands YP while the pad is still high, and the tap current and a
VL above its code slow the fall further.

The model builds the junction voltage from exponential edges, VL ripple and
offset, and jitter, and its bench takes every parameter from block runs at
the corner (python/medring/model.py). Its jitter, 0.5 to 3.0 ps rms, is an
estimate from .noise of the two gate drivers at their trip points.

Each drawn block also has a configuration of its own, DRC clean in Magic and
the kit's KLayout deck, matched in LVS, and one row of the block alone from
its extracted layout:

| Block | Row | Limit | Worst | At | Status |
|---|---|---|---|---|---|
| outstage | Stack resistance at the pad, larger half, contacts and straps extracted | <= 60 ohm | 57.6 ohm (tt 49.3) | ss_cold, VL 0.75 V | met |
| ffetap | Full-scale tap current against 15 least weights | <= 0.5 LSB | 7.0 LSB (tt 5.1) | ff_hot, VL 0.75 V | missed |
| precharge | Fast precharge current into VL | >= 1.5 mA | 1.66 mA (tt 2.22) | ss_cold, VL 0.7 V | met |

Every figure is from the clean-clone `.ci/run` of commit e464ede
(2026-12-21), whose startup bench first loads VBN with the FFE tap. It read
every other figure of the tables as `make signoff` on commit d232c2d had. In
that CI run, `signoff run` on signoff/medring.toml ended in SIGNOFF OPEN
with 30 of 39 spec items passed and its three planted faults caught, on
signoff/ffetap.toml in SIGNOFF OPEN, and on signoff/outstage.toml and
signoff/precharge.toml in SIGNOFF PASS, with every missed row on
signoff/pending. The eye diagrams of the burst bench at tt,
doc/eye_burst_tt_code0.png and doc/eye_burst_tt_code15.png, were drawn from
the burst runs of the d232c2d run by python/medring/plot.py. In doc/corners.md,
outside CI, the 30 mismatch samples and the crossed corners are of commit
d1bf91e with the drawn blocks extracted, before the NC clamp change of this
run. doc/cpu_time.md gives the simulation time of each bench,
doc/design_review.rst the review findings and how each is covered, and
doc/design_notes.md the failures met and the open design problems.

## Commands

The main job, the burst bench at tt with an eye diagram of each VL code in doc/:

    make burst

It prints every row of the burst bench at tt, including those that the
pending list holds open, and draws the diagrams whatever the rows read.

The tests, as CI runs them (pytest on the measurement code and the model, then
`signoff run` on every configuration in signoff/):

    make test

Both install the Python packages they import (numpy, pytest and matplotlib)
with pip when the machine lacks them, so a clean clone needs no set-up step.

`make` alone builds the leaf netlists from the xschem schematics, the layouts
of the drawn blocks from their Magic scripts (build/layout), their extracted
netlists (build/extracted) and the sequencer's d_cosim library from the RTL.
`make layout_png` redraws the layout pictures in doc/. Recorded runs sit outside CI, each
with its record in doc/:

| Target | Runs | Record |
|---|---|---|
| `make crossed` | each block's shortest bench at ss, 0 C with low res and cap, at ff, 85 C, 1.71 V with high res and cap, and the single-edge bench at sf and fs | doc/corners.md |
| `make mismatch` | 30 mismatch samples at tt of vlmean and the single-edge bench, codes 0 and 15 | doc/corners.md |
| `make edge_records` | kick timing moved 40 ps each way, de-emphasis against code and weight, a data edge about DRV_EN falling, DVDD current at full tap weight | doc/edge_records.md |
| `make burst_records` | data from READY, a second wake-up after 20 ns of power-down, full tap weight through wake-up, static one and zero for microseconds | doc/burst_records.md |

One bench at one corner, while designing:

    signoff sim signoff/medring.toml edge --corner tt

## Tools

The project needs ngspice (45, with XSPICE and d_cosim), xschem, Magic, Netgen,
KLayout, Verilator 5,
Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pip
(make installs numpy, pytest and matplotlib), the sky130A PDK under
`$PDK_ROOT` (default /opt/pdk), and
`signoff`, the project's sign-off command, which runs the
benches over the corners and holds each figure to the locked limits. Only a run
whose last line is `SIGNOFF PASS` is signed off. Until then `signoff run` ends
with `SIGNOFF OPEN`, and signoff/pending lists every row and part that is still
open, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, one block a file |
| layout/ | Magic Tcl, one script per drawn block, and the setup of their extraction for the core |
| spice/ | predriver, vlreg, medring_core and medring, with the wire-load estimates |
| rtl/ | the sequencer and its d_cosim wrapper |
| flow/ | the sequencer's OpenROAD configuration, its script with the gate-level simulation, and the clock gate's timing at turn-off |
| benches/ | ngspice decks, one per row group, with the ring model, the PRBS7 source and the static pins; runs/ holds the configurations of the recorded runs |
| python/medring/ | waveform measurements (eye, bit errors, stress, wake-up), the model and its bench, plots and the merging of extracted fingers |
| tests/ | pytest, with the inputs we write in tests/cases/, the planted faults in tests/faults/ and the sequencer's bench and cycle model in tests/seq/ |
| signoff/ | the sign-off configurations (medring and one per drawn block), the locked limits copy and the pending list |
| doc/ | design review table, design notes, recorded runs and plots |
