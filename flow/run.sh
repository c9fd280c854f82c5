#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
mkdir -p "${1:-build/flow}"
work="$(cd "${1:-build/flow}" && pwd)"
config="$root/flow/config.mk"
log="$work/flow.log"
figures="$work/figures"

# TOOLS
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Yosys's abc can hang under a long TMPDIR, so a short one is used
export TMPDIR=/tmp

orfs() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

setting() {
    orfs "print-$1" | sed -n "s/^$1: //p"
}

# FLOW
# Every run starts clean, because make does not track changes to config.mk
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$figures"
mkdir -p "$figures"
if ! orfs > "$log" 2>&1 || ! orfs drc >> "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "flow failed, log in $log" >&2
    exit 1
fi

# REPORTS
results="$work/results/sky130hd/ringwell_ctrl/base"
reports="$work/reports/sky130hd/ringwell_ctrl/base"
cp "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb" "$figures/"
cp "$work/logs/sky130hd/ringwell_ctrl/base/5_2_route.json" "$figures/"

# TIMING
# One corner is loaded in each session, with its own extraction
for corner in slow fast; do
    upper="${corner^^}"
    lib="$(setting "${upper}_LIB_FILES")"
    rules="$(setting "${upper}_RC_RULES")"
    [[ -f "$lib" && -f "$rules" ]] || { echo "no Liberty or RC rules for corner $corner" >&2; exit 1; }
    if ! FLOW_RESULTS="$results" FLOW_SDC="$root/flow/constraint.sdc" STA_CORNER="$corner" \
        STA_LIB="$lib" STA_RC_RULES="$rules" STA_SPEF="$figures/$corner.spef" \
        openroad -no_init -exit -threads 2 "$root/flow/sta.tcl" > "$figures/sta_$corner.rpt" 2>&1; then
        tail -n 20 "$figures/sta_$corner.rpt" >&2
        echo "timing failed at corner $corner" >&2
        exit 1
    fi
done

# FIGURES
PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" python3 -m ringwell.flow "$figures"
