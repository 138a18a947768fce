#!/usr/bin/env bash
# the tap register through the stock OpenROAD flow on sky130hd, then its figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
mkdir -p "$work"

# yosys's abc hangs under a long TMPDIR, and variables given to an outer make
# (CORNER, for one) must not reach the flow's own
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}")
logs="$work/logs/sky130hd/taps/base"

if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# slacks from OpenSTA on the final odb and its spef, one corner at a time
for corner in slow fast; do
    rm -f "$logs/sta_$corner.log"
    "${orfs[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM="sta_$corner" STA_CORNER="$corner" > /dev/null
done

PYTHONPATH="$root" python3 -m giabandpassfir.flow_reports "$logs/5_2_route.json" "$logs/sta_slow.log" "$logs/sta_fast.log"
