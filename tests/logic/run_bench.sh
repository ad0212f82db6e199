#!/usr/bin/env bash
# ============================================================================
# run_bench.sh -- trim_ctrl bench in Icarus and Verilator
# ============================================================================
# Prints failures (both simulators added) and reset_unknowns (Icarus, whose
# four-state values show an unknown output). Any build or run fault exits 1.
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$work"
sources=("$root/tests/logic/trim_ctrl_tb.sv" "$root/rtl/trim_ctrl.sv")

# ---- Icarus ----------------------------------------------------------------
iverilog -g2012 -o "$work/tb.vvp" "${sources[@]}"
vvp -n "$work/tb.vvp" > "$work/icarus.log"

# ---- Verilator -------------------------------------------------------------
verilator --binary --timing -Wno-fatal --top-module trim_ctrl_tb -Mdir "$work/verilator" \
    "${sources[@]}" > "$work/verilator_build.log" 2>&1
"$work/verilator/Vtrim_ctrl_tb" > "$work/verilator.log"

# ---- figures ---------------------------------------------------------------
figure() {
    local found
    found=$(grep -E "^$1 = [0-9]+$" "$2" | awk '{print $3}')
    [ "$(printf '%s\n' "$found" | grep -c .)" = 1 ] || { echo "no single '$1' line in $2" >&2; exit 1; }
    echo "$found"
}
icarus=$(figure failures "$work/icarus.log")
verilator=$(figure failures "$work/verilator.log")
unknowns=$(figure reset_unknowns "$work/icarus.log")
echo "icarus_failures = $icarus"
echo "verilator_failures = $verilator"
echo "failures = $((icarus + verilator))"
echo "reset_unknowns = $unknowns"
