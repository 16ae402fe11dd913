#!/usr/bin/env bash
# SAR controller through the stock ORFS flow, judged at the slow and fast corners (argument 2 for the pair)
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
channels=${1:-1}
case $channels in
  1) run=${SIGNOFF_DIR:-$here/../build/flow} ;;
  2) run=${SIGNOFF_DIR:-$here/../build/flow_iq} ;;
  *) echo "channels must be 1 or 2, not '$channels'" >&2; exit 1 ;;
esac
cores=${FLOW_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

mkdir -p "$run"
run=$(cd "$run" && pwd)
cd "$run"

# Clear earlier results, because make skips a stage whose output is newer than its inputs.
rm -rf logs objects reports results

# The flow's own make must not inherit flags from a make that started this script.
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run" \
     NUM_CORES="$cores" SAR_CHANNELS="$channels" finish >flow.log 2>&1; then
  tail -n 20 flow.log >&2
  echo "flow failed, see $run/flow.log" >&2
  exit 1
fi

results=$run/results/sky130hd/sar_ctrl/base
logs=$run/logs/sky130hd/sar_ctrl/base
odb=$results/6_final.odb
[[ -s $odb ]] || { echo "no final layout at $odb" >&2; exit 1; }

# Read one "name = number" line from a log, or stop.
figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\?[0-9][0-9.]*\)$/\1/p" "$2")
  [[ $(wc -l <<<"$value") -eq 1 && -n $value ]] || { echo "no single $1 in $2" >&2; exit 1; }
  echo "$value"
}

# slow with maximum RC, fast with minimum RC, one session each
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
setup=() hold=()
for corner in slow:ss_100C_1v60:max fast:ff_n40C_1v95:min; do
  IFS=: read -r name lib rc <<<"$corner"
  if ! TIMING_ODB=$odb TIMING_SDC=$here/constraint.sdc TIMING_LIBERTY=$libs/sky130_fd_sc_hd__$lib.lib \
       TIMING_RULES=$rules.$rc.calibre TIMING_SPEF=$run/$name.spef \
       openroad -exit -no_init -threads "$cores" "$here/timing.tcl" >"timing_$name.log" 2>&1; then
    tail -n 20 "timing_$name.log" >&2
    echo "timing at $name failed, see $run/timing_$name.log" >&2
    exit 1
  fi
  setup+=("$(figure setup_slack_ns "timing_$name.log")")
  hold+=("$(figure hold_slack_ns "timing_$name.log")")
done

# violations: the router's last count and the final layout's antennas
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || { echo "no DRC count in $logs/5_2_route.json" >&2; exit 1; }
if ! TIMING_ODB=$odb openroad -exit -no_init "$here/antennas.tcl" >antennas.log 2>&1; then
  echo "antenna check failed, see $run/antennas.log" >&2
  exit 1
fi
antennas=$(figure antenna_violations antennas.log)

least() { printf '%s\n' "$@" | sort -g | head -n 1; }
echo "setup_slack_ns = $(least "${setup[@]}")"
echo "hold_slack_ns = $(least "${hold[@]}")"
echo "violations = $((drc + antennas))"
