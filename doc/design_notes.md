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
