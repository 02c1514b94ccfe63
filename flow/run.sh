#!/usr/bin/env bash
set -euo pipefail

root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")/orfs
config=$root/flow/config.mk
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base

# STOCK FLOW
# The flow's make is incremental, so a run never starts on an earlier run's results.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "FAIL: the flow stopped, see $work/flow.log" >&2
  exit 1
fi

# SIGN-OFF TIMING
# Each corner alone, with the Liberty that the flow itself used for it
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" "print-$variable" | sed -n "s/^$variable: //p")
  [ -f "$liberty" ] || { echo "FAIL: no Liberty for the $corner corner ('$liberty')" >&2; exit 1; }
  if ! TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_DATABASE=$results/6_final.odb \
       TIMING_SDC=$root/flow/constraint.sdc TIMING_SPEF=$results/6_final.spef \
       TIMING_PATHS=$work/paths_$corner.rpt \
       openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.rpt" 2>&1; then
    cat "$work/timing_$corner.rpt" >&2
    echo "FAIL: timing at the $corner corner stopped" >&2
    exit 1
  fi
done

python3 -m meas.flow --timing "$work/timing_slow.rpt" "$work/timing_fast.rpt" \
  --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
