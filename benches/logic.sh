#!/usr/bin/env bash
# caystack logic bench: pa_ctrl and pa_model in Icarus on stand-in tables, counting failed checks
set -euo pipefail

root=$PWD
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    run=$SIGNOFF_DIR
    mkdir -p "$run"
else
    mkdir -p build
    run=$root/$(mktemp -d build/logic.XXXXXX)
    trap 'rm -rf "$run"' EXIT
fi
cd "$run"

# Stand-in tables, written here on every run
python3 "$root/benches/logic_tables.py" . || { echo "logic: logic_tables.py failed" >&2; exit 1; }
mapfile -t arguments < stand_in.args
(( ${#arguments[@]} > 0 )) || { echo "logic: stand_in.args is empty" >&2; exit 1; }

iverilog -g2012 -Wall -o logic_tb.vvp "$root/rtl/pa_ctrl.sv" "$root/model/pa_model.sv" "$root/benches/logic_tb.sv" \
    > compile.log 2>&1 || { cat compile.log >&2; echo "logic: iverilog failed" >&2; exit 1; }
vvp -n logic_tb.vvp "${arguments[@]}" > sim.log 2>&1 || { cat sim.log >&2; echo "logic: vvp failed" >&2; exit 1; }
grep '^FAIL' sim.log | head -40 || true

# Each figure exactly once; the bench prints them only after its last check
for name in test_time_off_us test_time_hp_us mode_change_us checks failures; do
    lines=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" sim.log) && [[ $(wc -l <<< "$lines") == 1 ]] \
        || { echo "logic: no single $name line in sim.log" >&2; exit 1; }
    echo "$lines"
done
