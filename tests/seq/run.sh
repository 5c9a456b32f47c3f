#!/usr/bin/env bash
# Runs the sequencer bench in Verilator and in Icarus (the reset test), from the project root.
set -euo pipefail
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
sources=(tests/seq/seq_model.sv tests/seq/seq_bench.sv rtl/medring_seq.sv)
out=build/seqbench
rm -rf "$out"
mkdir -p "$out"

verilator --binary --timing -Wno-fatal -DFUNCTIONAL -DUNIT_DELAY= --top-module seq_bench \
    -Mdir "$out/verilator" "${sources[@]}" -v "$kit/primitives.v" -v "$kit/sky130_fd_sc_hd.v" \
    > "$out/verilator_build.log" 2>&1
"$out/verilator/Vseq_bench" > "$out/verilator.log" 2>&1

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s seq_bench -o "$out/icarus.vvp" \
    "${sources[@]}" "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" > "$out/icarus_build.log" 2>&1
vvp -n "$out/icarus.vvp" > "$out/icarus.log" 2>&1

# A run that ends without both counts has failed, whatever it printed before.
for simulator in verilator icarus; do
    for name in failures reset_unknowns; do
        grep -q "^$name = [0-9]*$" "$out/$simulator.log" || { echo "$simulator printed no $name"; exit 1; }
    done
    grep -E '^(FAIL|UNKNOWN) ' "$out/$simulator.log" | sed "s/^/$simulator: /" || true
    grep -E '^(failures|reset_unknowns) = ' "$out/$simulator.log"
done
