#!/bin/bash
set -euo pipefail
bench=$1
figure=$2
design=${3:-rtl/pincas_ctrl.sv}
out=${SIGNOFF_DIR:-build/ctrl_sim}/$bench
kit=()

# a gate-level netlist runs on the kit's functional models, 50 ps a cell, so that the clock
# tree's buffers never race the data
if [[ $design != rtl/pincas_ctrl.sv ]]; then
    verilog=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    kit=(-DFUNCTIONAL -DUNIT_DELAY=#0.05 "$verilog/primitives.v" "$verilog/sky130_fd_sc_hd.v")
    out=${out}_gates
fi
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" "${kit[@]}" model/pincas_pkg.sv \
    "$design" "benches/$bench.sv" > "$out/compile.log" 2>&1 || { cat "$out/compile.log" >&2; exit 1; }
status=0
vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 || status=$?
cat "$out/$bench.log"
[[ $status == 0 ]] || { echo "$bench: vvp exited with $status" >&2; exit 1; }

# a bench that stopped early has no figure, and that is a failure, never a zero
grep -Eq "^$figure = [0-9]+$" "$out/$bench.log" || { echo "$bench printed no $figure" >&2; exit 1; }
