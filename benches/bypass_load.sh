#!/usr/bin/env bash
# caystack bypass_load: one HP sweep with the bypass branch and one without, then their P1dB gap
set -euo pipefail

root=$PWD
cd "$SIGNOFF_DIR"

for variant in with without; do
  if [ "$variant" = with ]; then
    branch="$root/circuits/pa_bypass.spice"
  else
    branch="$root/benches/bypass_removed.spice"
  fi

  cat > "$variant.sp" <<DECK
bypass_load, $variant the bypass branch
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/benches/core_harness.spice
.include $root/benches/rf_ports.spice
.include $branch
.include $root/benches/bypass_load_sweep.spice
.end
DECK

  # ngspice goes on after many errors, so its log is read as well as its exit code.
  ngspice -b "$variant.sp" > "$variant.log" 2>&1 || { echo "bypass_load: ngspice failed on $variant.sp" >&2; exit 1; }
  if grep -qE '^(Error|ERROR)|error:|Timestep too small|aborted' "$variant.log"; then
    echo "bypass_load: $variant.log: $(grep -m1 -E '^(Error|ERROR)|error:|Timestep too small|aborted' "$variant.log")" >&2
    exit 1
  fi
  mv sweep.txt "$variant.txt"
done

python3 "$root/benches/sweep.py" --delta with.txt without.txt
