#!/bin/bash
set -euo pipefail
bench=$1
figure=$2
out=${SIGNOFF_DIR:-build/ctrl_sim/$bench}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" model/pincas_pkg.sv rtl/pincas_ctrl.sv "benches/$bench.sv"
status=0
vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1 || status=$?
cat "$out/$bench.log"
[[ $status == 0 ]] || { echo "$bench: vvp exited with $status" >&2; exit 1; }

# a bench that stopped early has no figure, and that is a failure, never a zero
grep -Eq "^$figure = [0-9]+$" "$out/$bench.log" || { echo "$bench printed no $figure" >&2; exit 1; }
