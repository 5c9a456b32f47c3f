# Single-edge stress of the output stage

These figures come from the schematic at the typical corner (tt, 27 C, DVDD 1.8 V, VDDH 3.6 V), simulated with ngspice-45 by `benches/edge.sp` on the leaves of commit 8903bc6 (the leaves of this release, whose netlists the generator reproduces unchanged). The deck is run by hand from `benches/` (`ngspice -b edge.sp`) after `make xschem`, and is not part of the sign-off run.

## Setup

The deck drives the output stage and the pre-driver with one rising and one falling data edge (30 ps ramps through 100 ohm) into the ring model: 150 fF of pad capacitance, then 100 ohm in series with the 50 fF junction. VL comes from an ideal source at 50 mV per code. The edge markers follow the stress rows: an edge starts when the pad leaves its settled level by 10% of the swing, the peak figure covers the whole run from 1.5 ns, and the settled figure excludes the first 100 ps after each edge start.

The pre-driver is built from its leaves with the netlist of `spice/predriver.sp`, except that the triggers UH and VR reach the gate drivers and the pulse generators through ideal delay lines. Both paths keep a common 20 ps base delay, and the skew is added to one of them. A negative skew makes the cascode pulses early against GP and GN, and a positive skew makes them late. Skew 0 is the design timing.

Stress is the largest |VGS|, |VDS| or |VGD| over M1 to M4 and the two mid-node keepers. Pad margin is the least distance of the pad from 0 V and from VDDH.

## Results

| VL code | Pulse skew (ps) | Peak stress (V) | Settled stress (V) | Pad margin (V) | Junction minimum (V) |
|---|---|---|---|---|---|
| 0 | -20 | 2.458 | 2.458 | -0.082 | -0.078 |
| 0 | 0 | 2.660 | 2.660 | -0.095 | -0.043 |
| 0 | +20 | 2.833 | 2.833 | -0.087 | -0.031 |
| 15 | -20 | 2.683 | 2.682 | -0.081 | 0.702 |
| 15 | 0 | 2.871 | 2.871 | -0.097 | 0.743 |
| 15 | +20 | 2.996 | 2.996 | -0.089 | 0.749 |

The run took 134 CPU seconds for the six cases.

## Reading

The first cut misses every stress limit of the specification (2.1 V peak, 1.98 V settled) and the pad range, at the typical corner already:

- The worst pair is the gate of the P cascode M2 against YP and the pad. On a rising pad edge the carry pulse holds PC near 0.4 V while YP is already on its way to VDDH, because the pulse and its return to DVDD are too slow for the 200 um gate. Late pulses (positive skew) make it worse, which is why the stress grows with the skew.
- On a falling pad edge the NC carry pulse leads GN, so XN is pushed about 0.25 V above DVDD before M4 conducts.
- GP and GN feed through the main devices into the floating pad during the break-before-make gap. The pad goes about 90 mV above VDDH on falling edges and about 80 mV below VL on rising ones, so the junction is forward-biased at code 0. The cancellation capacitors CFP and CFN are too small.

These cases have to be rerun after the pulse timing is reworked, and then at ss_cold and ff_hot.
