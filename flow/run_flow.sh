#!/usr/bin/env bash
# ============================================================================
# run_flow.sh -- trim_ctrl through the stock flow, then slack per corner
# ============================================================================
# Prints violations (detailed routing), and slack_slow_ns and slack_fast_ns,
# each the worst of setup and hold with the SDC's 5% derate, from the routed
# netlist with its extracted parasitics, one library corner loaded at a time.
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/trim_ctrl/base

# ---- stock flow ------------------------------------------------------------
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    HENSPAN_ROOT="$root" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" finish) > "$work/flow.log" 2>&1 \
    || { echo "the flow failed; see $work/flow.log" >&2; exit 1; }
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || { echo "the flow left no $file" >&2; exit 1; }
done

# ---- routing violations ----------------------------------------------------
violations=$(grep -ho "Number of violations = [0-9]*" "$work"/logs/ihp-sg13g2/trim_ctrl/base/5_2_route.log | tail -n 1 | awk '{print $5}')
[ -n "$violations" ] || { echo "no violation count in the routing log" >&2; exit 1; }

# ---- slack at each library corner ------------------------------------------
slack() {
    cat > "$work/sta_$1.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $2
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL
    openroad -no_init -no_splash -exit "$work/sta_$1.tcl" > "$work/sta_$1.log" 2>&1 \
        || { echo "OpenSTA failed at $1; see $work/sta_$1.log" >&2; exit 1; }
    local setup hold
    setup=$(awk '/^worst slack max /{print $4}' "$work/sta_$1.log")
    hold=$(awk '/^worst slack min /{print $4}' "$work/sta_$1.log")
    [ -n "$setup" ] && [ -n "$hold" ] || { echo "no slack in $work/sta_$1.log" >&2; exit 1; }
    python3 -c "print(min($setup, $hold))"
}
slow=$(slack slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib")
fast=$(slack fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib")

echo "violations = $violations"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
