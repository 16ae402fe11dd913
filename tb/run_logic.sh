#!/usr/bin/env bash
# SAR controller's testbench and reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:+$SIGNOFF_DIR/logic}"
out="${out:-build/logic}"
mkdir -p "$out"

# compile
iverilog -g2012 -Wall -s sar_ctrl_tb -o "$out/sar_ctrl_tb.vvp" \
  rtl/sar_ctrl.sv tb/analog_loop.sv tb/sar_ctrl_tb.sv
iverilog -g2012 -Wall -s sar_ctrl_reset_tb -o "$out/sar_ctrl_reset_tb.vvp" \
  rtl/sar_ctrl.sv tb/sar_ctrl_reset_tb.sv

# run, each figure line exactly once
status=0
for bench in sar_ctrl_tb:failures sar_ctrl_reset_tb:reset_unknowns; do
  name="${bench%%:*}"
  figure="${bench#*:}"
  if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
    echo "$name: vvp failed"
    status=1
  fi
  cat "$out/$name.log"
  if [ "$(grep -cE "^$figure = [0-9]+$" "$out/$name.log")" != 1 ]; then
    echo "$name: no single '$figure = N' line"
    status=1
  fi
done
exit $status
