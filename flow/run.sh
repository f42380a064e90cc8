#!/bin/sh
# Usage: flow/run.sh   (from anywhere; the flow's run folder is build/flow)
set -eu
cd "$(dirname "$0")/.."
ROOT=$(pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad klayout python3; do
    command -v $tool >/dev/null || { echo "run.sh: $tool is not on PATH" >&2; exit 2; }
done

WORK=$ROOT/build/flow
RESULTS=$WORK/results/ihp-sg13g2/smash_logic/base
LOGS=$WORK/logs/ihp-sg13g2/smash_logic/base
REPORTS=$WORK/reports/ihp-sg13g2/smash_logic/base
LIBS=$FLOW_HOME/platforms/ihp-sg13g2/lib
rm -rf "$WORK"
mkdir -p "$WORK"

# PLACE AND ROUTE
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" PROJECT_ROOT="$ROOT" \
    NUM_CORES=3 finish >"$WORK/make.log" 2>&1 || { tail -30 "$WORK/make.log" >&2; exit 2; }
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$RESULTS/$file" ] || { echo "run.sh: the flow left no $file" >&2; exit 2; }
done

# ROUTING
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$LOGS/5_2_route.log" | tail -1)
[ -n "$violations" ] || { echo "run.sh: the detailed router printed no violation count" >&2; exit 2; }
[ -f "$REPORTS/5_route_drc.rpt" ] || { echo "run.sh: the detailed router wrote no report" >&2; exit 2; }
markers=$(grep -c "violation type:" "$REPORTS/5_route_drc.rpt" || true)
[ "$markers" -eq "$violations" ] ||
    { echo "run.sh: the router's log counts $violations violations and its report $markers" >&2; exit 2; }

# TIMING
# Each corner is timed in a session of its own, from the routed database and its
# extracted parasitics, with the constraints as written.
for corner in slow fast; do
    case $corner in
        slow) lib=$LIBS/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$LIBS/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    TIMING_LIB=$lib RESULTS="$RESULTS" SDC="$ROOT/flow/constraint.sdc" \
        openroad -no_init -no_splash -exit flow/timing.tcl >"$WORK/timing_$corner.log" 2>&1 ||
        { tail -20 "$WORK/timing_$corner.log" >&2; exit 2; }
done

python3 - "$WORK" <<'PYTHON'
import re
import sys
from pathlib import Path

work = Path(sys.argv[1])
worst = {}
for corner in ("slow", "fast"):
    text = (work / f"timing_{corner}.log").read_text()
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        sys.exit(f"run.sh: the {corner} timing session reported an error")
    figures = {}
    for check in ("setup", "hold", "constraint_problems"):
        found = re.findall(rf"^timing {check} = (\S+)$", text, re.M)
        if len(found) != 1:
            sys.exit(f"run.sh: the {corner} timing session printed no {check} figure")
        figures[check] = float(found[0])
    if figures["constraint_problems"] != 0:
        sys.exit(f"run.sh: check_setup found unconstrained or unclocked paths at the {corner} corner")
    print(f"{corner}: setup slack {figures['setup']:.3f} ns, hold slack {figures['hold']:.3f} ns")
    for check in ("setup", "hold"):
        worst[check] = min(figures[check], worst.get(check, figures[check]))

print(f"setup_slack_ns = {worst['setup']:.3f}")
print(f"hold_slack_ns = {worst['hold']:.3f}")
PYTHON
echo "route_violations = $violations"
