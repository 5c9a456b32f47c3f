#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/seqflow
cores=$(nproc)
(( cores > 4 )) && cores=4

# Yosys's abc hangs with a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp
export TERM=xterm

rm -rf "$work"
mkdir -p "$work"
cd "$work"

flow_make() {
  make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores" "$@"
}

# STOCK FLOW
if ! flow_make > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/results/sky130hd/medring_seq/base
logs=$work/logs/sky130hd/medring_seq/base
for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [[ -s $file ]] || { echo "missing $file" >&2; exit 1; }
done

# SIGN-OFF TIMING
declare -A liberty
for corner in slow fast; do
  key=${corner^^}_LIB_FILES
  liberty[$corner]=$(flow_make -s "print-$key" | sed -n "s/^$key: //p")
  [[ -s ${liberty[$corner]} ]] || { echo "no Liberty for $corner" >&2; exit 1; }
done

for corner in slow fast; do
  cat > "sta_$corner.tcl" <<TCL
read_liberty ${liberty[$corner]}
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "setup [worst_slack -max]"
puts "hold [worst_slack -min]"
source $root/flow/clock_gate.tcl
TCL
  openroad -no_init -exit "sta_$corner.tcl" > "sta_$corner.log" 2>&1 \
    || { echo "timing failed at $corner, see $work/sta_$corner.log" >&2; exit 1; }
done

# An empty path set reads as a huge slack, so it fails like a missing one.
read_worst() {
  awk -v key="$1" '
    $1 == key { found++; if ($2 + 0 > 1e6 || $2 !~ /^-?[0-9.]+(e-?[0-9]+)?$/) bad = 1
                if (found == 1 || $2 + 0 < worst) worst = $2 + 0 }
    END { if (found != 2 || bad) exit 1; printf "%.4f\n", worst }
  ' sta_slow.log sta_fast.log
}
setup=$(read_worst setup) || { echo "no setup slack in $work/sta_*.log" >&2; exit 1; }
hold=$(read_worst hold) || { echo "no hold slack in $work/sta_*.log" >&2; exit 1; }
gate_close=$(read_worst gate_close) || { echo "no gate_close in $work/sta_*.log" >&2; exit 1; }
gate_pulse=$(read_worst gate_pulse) || { echo "no gate_pulse in $work/sta_*.log" >&2; exit 1; }

# ROUTE VIOLATIONS
violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json") || { echo "no violation count in $logs/5_2_route.json" >&2; exit 1; }

# GATE-LEVEL SIMULATION
# The kit's functional models delay only the flops. 100 ps keeps every flop
# output change after the edge that caused it, ahead of the clock tree.
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.1' -DGATE_LEVEL -s seq_bench -o gate.vvp \
    "$root/tests/seq/seq_model.sv" "$root/tests/seq/seq_bench.sv" "$results/6_final.v" \
    "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" > gate_build.log 2>&1 \
  || { echo "gate-level build failed, see $work/gate_build.log" >&2; exit 1; }
vvp -n gate.vvp > gate.log 2>&1 || { echo "gate-level simulation failed, see $work/gate.log" >&2; exit 1; }
for name in gate_failures gate_unknowns; do
  grep -q "^$name = [0-9]*$" gate.log || { echo "gate-level simulation printed no $name" >&2; exit 1; }
done
grep -E '^(FAIL|UNKNOWN|MODEL) ' gate.log | head -n 40 >&2 || true

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "clock_gate_close_ns = $gate_close"
echo "last_pulse_slack_ns = $gate_pulse"
grep -E '^gate_(failures|unknowns) = ' gate.log
