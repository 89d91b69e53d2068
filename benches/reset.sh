#!/usr/bin/env bash
# caystack reset: pa_ctrl in Icarus from reset, counting output bits that were ever unknown
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:-build/reset}
mkdir -p "$run"
cd "$run"

iverilog -g2012 -Wall -o reset_tb.vvp "$root/rtl/pa_ctrl.sv" "$root/benches/reset_tb.sv" > compile.log 2>&1 \
  || { cat compile.log >&2; echo "reset: iverilog failed" >&2; exit 1; }
vvp -n reset_tb.vvp > sim.log 2>&1 || { cat sim.log >&2; echo "reset: vvp failed" >&2; exit 1; }
grep '^reset_tb:' sim.log || true

line=$(grep -E '^unknown_outputs = [0-9]+$' sim.log) || { echo "reset: no unknown_outputs line in sim.log" >&2; exit 1; }
echo "$line"
