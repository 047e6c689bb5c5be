#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run_flow.sh    Controller through the stock OpenROAD flow
# ----------------------------------------------------------------------

set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
cores=${FLOW_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# The stock flow's makefile is not safe to run in parallel, so it must not
# inherit the job slots of a make that calls this script with -j.
unset MAKEFLAGS MFLAGS

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" BRASA_ROOT="$root"
      WORK_HOME="$out/orfs" NUM_CORES="$cores")
results=$out/orfs/results/sky130hd/brasa_sar/base

rm -rf "$out"
mkdir -p "$out"

# ----------------------------------------------------------------------
# RTL to routed layout
# ----------------------------------------------------------------------

if ! /usr/bin/time -f "%e %U %S" -o "$out/flow.time" "${orfs[@]}" finish > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log"
    echo "Error: the flow stopped, see $out/flow.log" >&2
    exit 1
fi
cp "$out/orfs/logs/sky130hd/brasa_sar/base/5_2_route.log" "$out/route.log"

# ----------------------------------------------------------------------
# Slack at each corner alone
# ----------------------------------------------------------------------

# One corner a session, so no corner's clock latency leaks into another.
for corner in slow fast; do
    key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$("${orfs[@]}" -s "print-$key" | sed -n "s/^$key: //p")
    test -f "$liberty" || { echo "Error: no Liberty for the $corner corner" >&2; exit 1; }
    FLOW_RESULTS=$results TIMING_CORNER=$corner TIMING_LIBERTY=$liberty BRASA_ROOT=$root \
        /usr/bin/time -a -f "%e %U %S" -o "$out/flow.time" \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "$out/timing_$corner.rpt" 2>&1
done

# ----------------------------------------------------------------------
# Figures and the netlist
# ----------------------------------------------------------------------

# The netlist is copied last, so make sees no product of a failed run.
python3 "$root/flow/flow_figures.py" --stamp "$out"
python3 "$root/flow/flow_figures.py" "$out"
cp "$results/6_final.v" "$out/brasa_sar.v"
