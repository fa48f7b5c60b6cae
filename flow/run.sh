#!/usr/bin/env bash
# BEARD controller through the OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
threads=${FLOW_THREADS:-2}
python=${PYTHON:-python3}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Check the tools
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point to the flow of OpenROAD-flow-scripts"
for tool in make openroad yosys klayout "$python"; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

# Run synthesis to the final layout
# make runs from the work folder, so stray files of the tools stay out of FLOW_HOME.
echo "flow: synthesis to final layout on $threads threads, log in build/flow/flow.log"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" BEARD_ROOT="$root" \
      WORK_HOME="$work" NUM_CORES="$threads" finish) >"$work/flow.log" 2>&1; then
  tail -n 25 "$work/flow.log" >&2
  fail "the OpenROAD flow failed after $((SECONDS - start)) s; see build/flow/flow.log"
fi
echo "flow: layout done after $((SECONDS - start)) s"

results=$work/results/ihp-sg13g2/beard_ctrl/base
logs=$work/logs/ihp-sg13g2/beard_ctrl/base
reports=$work/reports/ihp-sg13g2/beard_ctrl/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.json"; do
  [[ -s $file ]] || fail "the flow left no ${file#"$root"/}"
done
[[ -f $reports/5_route_drc.rpt ]] || fail "the flow left no DRC report of detailed routing"
[[ -s $reports/6_finish.rpt ]] || fail "the flow left no final report"

# Time the final layout at each Liberty corner alone
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing at the $corner Liberty"
  if ! BEARD_LIBERTY=$liberty BEARD_ODB=$results/6_final.odb BEARD_SPEF=$results/6_final.spef \
       BEARD_SDC=$root/flow/constraint.sdc \
       openroad -no_init -no_splash -exit -threads 1 "$root/flow/report.tcl" >"$work/timing_$corner.log" 2>&1; then
    tail -n 25 "$work/timing_$corner.log" >&2
    fail "OpenSTA failed at the $corner corner; see build/flow/timing_$corner.log"
  fi
done

# Print the figures
"$python" "$root/flow/figures.py" --metrics "$logs/5_2_route.json" --drc "$reports/5_route_drc.rpt" \
  --final "$reports/6_finish.rpt" --slow "$work/timing_slow.log" --fast "$work/timing_fast.log" \
  || fail "the figures could not be read, or the block breaks an electrical limit"
echo "flow: done in $((SECONDS - start)) s"
