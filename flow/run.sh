#!/bin/bash
# pa_cal OpenROAD flow
#
# Runs the stock OpenROAD-flow-scripts ($FLOW_HOME) on rtl/pa_cal.sv with
# flow/config.mk: synthesis to a routed design with metal fill in the core
# (make finish); the kit's filler over the whole die (flow/fill.py, into
# objects/.../pa_cal_fill.gds); then the flow's KLayout DRC (make drc) of
# the final GDS, merged again with that fill cell through SEAL_GDS, the
# flow's one way to add a cell to the final GDS. Work, logs, reports and
# results go to WORK, emptied first (default build/flow/main).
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
: "${PDK_ROOT:?run.sh: PDK_ROOT is not set}"
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
test -f "$kit/tech/scripts/filler.py" || { echo "run.sh: no kit filler in $kit" >&2; exit 2; }

# Empty the work folder: a run reuses nothing
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run each stage of the stock flow from the work folder
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        FLOW_HOME="$FLOW_HOME" WORK_HOME=. "$@"
}

# Run one step into run.log; stop the run when it fails
stage() {
    echo "run.sh: $1"
    if ! "${@:2}" >> run.log 2>&1; then
        tail -n 30 run.log >&2
        echo "run.sh: stage $1 failed (see $work/run.log)" >&2
        exit 1
    fi
}
for s in synth floorplan place cts route finish; do
    stage "$s" orfs "$s"
done

# Fill the die with the kit's filler, then check the GDS merged with it
base=ihp-sg13g2/pa_cal/base
fill=$PWD/objects/$base/pa_cal_fill.gds
stage fill klayout -b -r "$root/flow/fill.py" \
    -rd in_gds="results/$base/6_final.gds" -rd out_gds="$fill" -rd kit="$kit"
stage drc orfs drc SEAL_GDS="$fill"
echo "run.sh: done in $work"
