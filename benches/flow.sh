#!/usr/bin/env bash
# caystack flow: pa_ctrl through the stock OpenROAD flow on sky130hd
set -euo pipefail

root=$PWD

# --report DIR reads the reports of an earlier run and runs nothing
if [ "${1:-}" = --report ]; then
  work=${2:?flow: --report needs a folder}
else
  work=${SIGNOFF_DIR:-build/flow}
  : "${FLOW_HOME:?flow: FLOW_HOME is not set}" "${PDK_ROOT:?flow: PDK_ROOT is not set}"
  mkdir -p "$work"
  work=$(cd "$work" && pwd)

  # Start clean, so that no report of an earlier run is read
  rm -rf "$work"/{logs,objects,reports,results}
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; echo "flow: make failed, see $work/flow.log" >&2; exit 1; }
fi

# Figures from the flow's own metrics
python3 - "$work/logs/sky130hd/pa_ctrl/base" "$work/results/sky130hd/pa_ctrl/base/6_final.odb" <<'PY'
import json, math, sys
from pathlib import Path

logs, odb = Path(sys.argv[1]), Path(sys.argv[2])


def fail(message):
    sys.exit(f"flow: {message}")


def metric(stage, key):
    path = logs / f"{stage}.json"
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"{key} not read from {path}: {error!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{key} in {path} is {value!r}, not a number")
    return value


if not odb.is_file():
    fail(f"{odb} is missing")

# The final report must have timed both library corners
report_log = logs / "6_report.log"
try:
    corners = {line.split()[2] for line in report_log.read_text().splitlines()
               if line.startswith("read_liberty -corner ")}
except OSError as error:
    fail(f"{report_log} not read: {error!r}")
if corners != {"slow", "fast"}:
    fail(f"{report_log} times corners {sorted(corners)}, not slow and fast")

# Worst slack over both corners, on the extracted parasitics of 6_final
setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
violations = metric("5_2_route", "detailedroute__route__drc_errors")
# Standard-cell area, taps and buffers included and fillers left out
area = metric("6_report", "finish__design__instance__area__stdcell")

if violations != int(violations) or violations < 0:
    fail(f"route violations {violations!r} is not a count")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"route_violations = {int(violations)}")
print(f"area_um2 = {area:.1f}")
PY
