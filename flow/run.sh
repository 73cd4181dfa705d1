#!/usr/bin/env bash
# Stock OpenROAD flow on umbraslicer_cal

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [[ -z "$work" ]]; then
  echo "flow: give the run folder, or set SIGNOFF_DIR" >&2
  exit 1
fi
if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

# start afresh
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results} "$work"/flow.log "$work"/sta_*.log
results=$work/results/ihp-sg13g2/umbraslicer_cal/base
logs=$work/logs/ihp-sg13g2/umbraslicer_cal/base

# The flow runs a make of its own, so the caller's make flags and command-line
# variables are kept away from it.
orfs() {
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES \
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}

# run the flow to its final report
echo "flow: OpenROAD flow on rtl/umbraslicer_cal.sv in $work" >&2
start=$(date +%s)
if ! orfs finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s" >&2

# time the routed netlist, one corner at a time
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
  if [[ -z "$liberty" ]]; then
    echo "flow: the flow's configuration gives no $variable" >&2
    exit 1
  fi
  echo "flow: timing at $corner" >&2
  if ! CORNER=$corner LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
      SDC=$results/6_final.sdc sta -no_init -no_splash -exit "$root/flow/sta.tcl" \
      > "$work/sta_$corner.log" 2>&1; then
    tail -20 "$work/sta_$corner.log" >&2
    echo "flow: OpenSTA failed at $corner" >&2
    exit 1
  fi
done

python3 "$root/scripts/flow_figures.py" --route-log "$logs/5_2_route.log" \
  --timing slow="$work/sta_slow.log" --timing fast="$work/sta_fast.log"
