#!/bin/bash
# pa_cal OpenROAD flow
#
# Runs the stock OpenROAD-flow-scripts ($FLOW_HOME) on rtl/pa_cal.sv with
# flow/config.mk: synthesis to a routed, filled design (make finish), then
# the flow's KLayout DRC of the final GDS (make drc). Work, logs, reports
# and results go to WORK, emptied first (default build/flow/main).
#
#   flow/run.sh [WORK]
set -euo pipefail

# Find the project and the work folder
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=${1:-build/flow/main}
case $work in
    build/flow/*) ;;
    *) echo "run.sh: WORK must lie under build/flow/, not $work" >&2; exit 2 ;;
esac
: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "run.sh: no Makefile in $FLOW_HOME" >&2; exit 2; }

# Empty the work folder: a run reuses nothing
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run each stage of the stock flow from the work folder
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        FLOW_HOME="$FLOW_HOME" WORK_HOME=. "$@"
}
for stage in synth floorplan place cts route finish drc; do
    echo "run.sh: $stage"
    if ! orfs "$stage" >> run.log 2>&1; then
        tail -n 30 run.log >&2
        echo "run.sh: stage $stage failed (see $work/run.log)" >&2
        exit 1
    fi
done
echo "run.sh: done in $work"
