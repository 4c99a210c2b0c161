#!/usr/bin/env bash
# ============================================================================
# run_flow.sh  lectia_seq through the kit's OpenROAD flow
# ============================================================================

set -euo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
out=$root/build/flow
work=$out/work
design=ihp-sg13g2/lectia_seq/base
results=$work/results/$design

fail() {
    echo "run_flow: error: $*" >&2
    exit 1
}

# ---------------------------------------------------------------- tools

for tool in make openroad yosys klayout; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under $FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -d "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" ] || fail "no sg13g2_stdcell Liberty under $PDK_ROOT"

# ---------------------------------------------------------------- flow

# ORFS only compares file times, so a changed configuration needs a clean start.
rm -rf "$work" "$out/route_drc.rpt" "$out/route.log"
mkdir -p "$work"

start=$(date +%s)
(
    cd "$work"
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        FLOW_VARIANT=base \
        NUM_CORES=2
) > "$out/flow.log" 2>&1 || fail "the flow stopped, see $out/flow.log"
end=$(date +%s)

for file in 6_final.odb 6_final.v 6_final.spef; do
    [ -f "$results/$file" ] || fail "the flow wrote no $file, see $out/flow.log"
done

# the detailed router's last DRC report and its log, for meas.flow
cp "$work/reports/$design/5_route_drc.rpt" "$out/route_drc.rpt"
cp "$work/logs/$design/5_2_route.log" "$out/route.log"

# ---------------------------------------------------------------- clock gate

LECTIA_ODB="$results/6_final.odb" openroad -no_init -no_splash -exit flow/clock_gate.tcl \
    > "$out/clock_gate.log" 2>&1 || { cat "$out/clock_gate.log" >&2; fail "clock gate check failed"; }

echo "run_flow: routed lectia_seq in $((end - start)) s, see $out/flow.log"
