# Layout

We draw the output stage, the FFE tap and the precharge in Magic, one Tcl
script each in layout/. Each script places the kit's own device cells
(`magic::gencell sky130::...`, the PDK's parameterised cells) and paints its
wiring, straps and port labels by hand. `make layout` runs the scripts and
writes build/layout/BLOCK.gds, which is never committed. `make layout_png`
redraws the pictures below with the kit's layer colours.

Every other block is still simulated from its schematic, so the core is a mix:
the three drawn blocks come from their extracted netlists (capacitance only)
and the routes between blocks keep their estimated wire loads in
spice/medring_core.sp.

## Blocks

| Block | Size | Area | Wiring capacitance | Devices and ports matched | Own row |
|---|---|---|---|---|---|
| outstage | 59.9 x 45.0 um | 2696 um2 | 563 fF | 8 devices, 13 ports | stack_resistance |
| ffetap | 52.6 x 38.3 um | 2015 um2 | 351 fF | 29 devices, 18 ports | tap_full_scale |
| precharge | 49.2 x 33.4 um | 1645 um2 | 404 fF | 46 devices, 9 ports | fast_current |

Each block has a configuration of kind analog (signoff/outstage.toml,
signoff/ffetap.toml, signoff/precharge.toml) that runs Magic's full rules and
the kit's KLayout deck, the LVS match and the extraction, and holds one row of
the block alone at tt, ss_cold and ff_hot. The same layouts are named in
signoff/medring.toml, so every bench of the core simulates them extracted:
`make extracted` has signoff extract each block (layout/extract.toml,
capacitance only) and merges each device's fingers into one instance, which
signoff checks against the schematic and Magic's capacitance before it
simulates it.
Areas, wiring capacitance, matched counts and the rows below are those of
`signoff run` on each block's configuration in the CI run of commit 0bc935a
(clean clone, empty HOME, 2026-12-20), from the extracted layouts.

| Block | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| outstage | stack resistance, larger half (resistance extracted) | <= 60 ohm | 49.3 | 57.6 | 44.5 |
| ffetap | full-scale tap current short of 15 least weights, worse of P and N | <= 0.5 LSB | 5.14 | 4.73 | 6.99 |
| precharge | fast current into VL, VL at 0 and 0.7 V, least | >= 1.5 mA | 2.22 | 1.66 | 3.39 |

The tap's row is missed and listed in signoff/pending with its cause and
three attempts (doc/design_notes.md, "Drawn blocks").

### outstage

![outstage](layout_outstage.png)

The stack runs in one column from VL at the bottom edge to VDDH at the top: M4
(48 fingers), M3 (38), the pad strap, M2 (65) and M1 (30), each 5 um fingers in
its own guard ring. Each device turns its drain side to the next one, so YP,
the pad and XN are each one wide metal3 plate between two rows, and every
finger has contacts along its whole width. M1 sits in an n-well on VDDH and M2
in its own n-well tied to YP. M4, M3 and the YP clamp MKP share one deep n-well
on VDDH, split by n-well strips into three p-wells tied to VL, XN and DVDD. The
XN clamp MKN has its own n-well on DVDD beside M1. The feed-forward capacitors
CFP and CFN sit left of M2 and M4 on the YP and XN plates, and the gate and
mid-node nets run on metal4 trunks at the right, where their labels are.

### ffetap

![ffetap](layout_ffetap.png)

Each weight DAC is one row of 17 unit fingers (1 um, L = 1 um) with a dummy at
each end, in the order 1, 8 8, 4 4, 8 8, 2 2, 8 8, 4 4, 8 8, so that weights 8,
4 and 2 are common-centroid. The weight-1 finger can only sit at the row's end
in a continuous row with shared drains. The mirrors are drawn with their
references in the middle of the output rows and dummies on both sides: MPD
beside MPM, MND between the two halves of MPO, MNPD and MTM between the halves
of MNO, MTD between the halves of MTO. MND, MPO and the P switch MPS have their
body on DVDD and share one deep n-well on VDDH. The switches MPS and MNS sit at
the row ends next to short metal2 straps to YP and XN.

### precharge

![precharge](layout_precharge.png)

The current mirror is two rows of 48 unit fingers (2 um, L = 0.25 um), each
finger its own two-finger cell so that any finger can belong to any device.
The reference MPD sits next to the array centre, the fast source MF and the
dummy source MDM are centred on it, and the keep source MK lies within a
sixteenth of a pitch of it. The second row is the first turned about the
array centre, with the comparator tail MCT where MPD was. Five dummy fingers
are tied to DVDD. The comparator pairs MC1/MC2 and MC3/MC4 sit side by side in
the same orientation below the mirror, and the VL strap runs under the fast
and dummy switches.

## Schematic changes for the layout

Unit fingers need equal finger widths, so the finger counts of some devices
changed with W and L kept: in ffetap the weight legs MWP1/MWN1 (nf 2),
MWP2/MWN2 (nf 4) and MWP3/MWN3 (nf 8), and in precharge MK (nf 9), MDM (nf 26)
and MF (nf 54). The narrower fingers move the currents by a few percent (the
precharge's fast current at ss_cold from 1.57 to 1.66 mA).

## Resistance

The core is extracted for capacitance only, because resistance extraction of
the output stage alone took the single-edge bench's four runs at tt from 73 to
235 CPU-seconds. The transient figures therefore leave out the contact and
strap resistance of the stack. The output stage's own row, the stack
resistance, is measured with resistance extracted. Most of the drawn excess is
contact resistance: as first drawn, at the earlier sizes, about 8 ohm sat
between VDDH and M1 and 7 ohm at YP, and the pull-up reached 72 ohm at ss_cold
against 55 ohm with capacitance alone, so the stack was widened
(doc/design_notes.md, "Drawn blocks"). Two check runs of the single-edge bench
at tt, with only that first output stage drawn, read a peak stress of 2.12 V
at code 0 with its resistance extracted and 2.10 V with capacitance only.

## Planted fault

tests/faults/outstage_no_gate_via.patch leaves out the via1 under M2's gate
joiner, so M2's gate floats. It is a [[fault]] of signoff/outstage.toml and
must fail lvs; in the CI run of commit 0bc935a lvs found 14 nets in the
layout against 13, with PC short of one gate.
