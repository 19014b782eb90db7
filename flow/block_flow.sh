#!/usr/bin/env bash
# A strobe-clocked block from RTL to routed layout in the kit's stock flow, and its
# closure figures: flow/block_flow.sh seq|pixel_cfg
set -euo pipefail

design=${1:-}
root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/$design.mk
if [ -z "$design" ] || [ ! -f "$config" ]; then
    echo "usage: flow/block_flow.sh DESIGN, with DESIGN one of: seq pixel_cfg" >&2
    exit 2
fi
out=${SIGNOFF_DIR:-$root/build/flow/$design}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
: "${FLOW_HOME:?FLOW_HOME must name the flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"

# run folder
# Qt and KLayout keep settings under HOME and XDG_RUNTIME_DIR, so both are
# kept in the run folder when the caller has none to give. Yosys's abc hangs
# under a long TMPDIR, so it gets a short one.
if [ -z "${HOME:-}" ] || [ ! -w "$HOME" ]; then
    export HOME=$out/home
fi
export XDG_RUNTIME_DIR=$out/runtime
export TMPDIR=/tmp
rm -rf "$work"
mkdir -p "$work" "$HOME"
mkdir -p -m 700 "$XDG_RUNTIME_DIR"

# Flags and variables of a calling make would reach the flow's own make, so they are dropped.
unset MAKEFLAGS MFLAGS MAKELEVEL

# flow
start=$(date +%s)
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish >"$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "$design: the flow failed, see $out/flow.log" >&2
    exit 1
fi
echo "flow wall time: $(( $(date +%s) - start )) s"

# figures
python3 - "$design" "$work/logs/sky130hd/$design/base" "$work/reports/sky130hd/$design/base" <<'PYTHON'
import json
import math
import pathlib
import sys

design = sys.argv[1]
logs, reports = (pathlib.Path(name) for name in sys.argv[2:4])


def fail(message):
    print(f"{design}: {message}", file=sys.stderr)
    sys.exit(1)


def metric(file, key):
    try:
        value = float(json.loads((logs / file).read_text())[key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"no {key} in {file} ({error})")
    if not math.isfinite(value):
        fail(f"{key} in {file} is {value}")
    return value


# both corners must have been loaded for the final timing
final_log = (logs / "6_report.log").read_text() if (logs / "6_report.log").exists() else ""
for corner in ("slow", "fast"):
    if f"read_liberty -corner {corner} " not in final_log:
        fail(f"the final timing did not load the {corner} corner")
if not (reports / "5_route_drc.rpt").exists():
    fail("the detailed router left no DRC report")

setup = metric("6_report.json", "finish__timing__setup__ws")
hold = metric("6_report.json", "finish__timing__hold__ws")
violations = metric("5_2_route.json", "detailedroute__route__drc_errors")
area = metric("6_report.json", "finish__design__instance__area")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {int(violations)}")
print(f"area_um2 = {area:.1f}")
PYTHON
