#!/usr/bin/env bash
# SAR controller's testbench and reset test in Icarus, and for two channels a d_cosim check in ngspice
set -euo pipefail
cd "$(dirname "$0")/.."

channels="${1:-1}"
case "$channels" in
  1) name=logic ;;
  2) name=logic_iq ;;
  *) echo "channels must be 1 or 2, not '$channels'"; exit 1 ;;
esac

out="${SIGNOFF_DIR:+$SIGNOFF_DIR/$name}"
out="${out:-build/$name}"
mkdir -p "$out"

# compile
iverilog -g2012 -Wall -P sar_ctrl_tb.CHANNELS="$channels" -s sar_ctrl_tb -o "$out/sar_ctrl_tb.vvp" \
  rtl/sar_ctrl.sv tb/analog_loop.sv tb/sar_ctrl_tb.sv
iverilog -g2012 -Wall -P sar_ctrl_reset_tb.CHANNELS="$channels" -s sar_ctrl_reset_tb \
  -o "$out/sar_ctrl_reset_tb.vvp" rtl/sar_ctrl.sv tb/sar_ctrl_reset_tb.sv

# Read one "figure = N" line from a log, or fail the run.
status=0
check_figure() {
  if [ "$(grep -cE "^$2 = [0-9]+$" "$out/$1.log")" != 1 ]; then
    echo "$1: no single '$2 = N' line"
    status=1
  fi
}

# run, each figure line exactly once
for bench in sar_ctrl_tb:failures sar_ctrl_reset_tb:reset_unknowns; do
  bench_name="${bench%%:*}"
  if ! vvp -n "$out/$bench_name.vvp" > "$out/$bench_name.log" 2>&1; then
    echo "$bench_name: vvp failed"
    status=1
  fi
  cat "$out/$bench_name.log"
  check_figure "$bench_name" "${bench#*:}"
done

# two-channel image under d_cosim
if [ "$channels" = 2 ]; then
  iverilog -g2012 -Wall -P sar_ctrl.CHANNELS=2 -s sar_ctrl -o "$out/sar_ctrl_iq.vvp" rtl/sar_ctrl.sv
  sed 's|\$IMAGE|./sar_ctrl_iq.vvp|' tb/sar_ctrl_cosim.spice > "$out/sar_ctrl_cosim.spice"
  if ! (cd "$out" && ngspice -b sar_ctrl_cosim.spice > sar_ctrl_cosim.log 2>&1); then
    echo "sar_ctrl_cosim: ngspice failed"
    status=1
  fi
  grep -vE '^\S+#branch|^\s*$' "$out/sar_ctrl_cosim.log" | grep -E 'arning|rror|expected|cosim_failures' || true
  check_figure sar_ctrl_cosim cosim_failures
fi
exit $status
