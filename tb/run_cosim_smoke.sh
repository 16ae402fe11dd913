#!/bin/sh
# Runs tb/cosim_smoke.sp outside signoff, with the kit's models and cells added
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-/tmp/sar_logic/smoke}

make -C "$root" -f mk/cosim.mk cosim
mkdir -p "$run"

# ngspice lowers the case of the image path, so the image is linked into the run folder
ln -sf "$root/build/cosim/sar_ctrl.vvp" "$run/sar_ctrl.vvp"
sed 's|\$ROOT/build/cosim/sar_ctrl\.vvp|sar_ctrl.vvp|' "$root/benches/sar_logic.spice" > "$run/sar_logic.spice"

{
    head -n 1 "$root/tb/cosim_smoke.sp"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
    echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    tail -n +2 "$root/tb/cosim_smoke.sp" | sed 's|^\.include \.\./benches/sar_logic\.spice|.include sar_logic.spice|'
} > "$run/cosim_smoke.sp"

cd "$run"
start=$(date +%s.%N)
ngspice -b cosim_smoke.sp > smoke.log 2>&1 || { tail -n 40 smoke.log; exit 1; }
end=$(date +%s.%N)
grep -E "^(code_|trim_code|cmp_en_|done_rise|smoke|Transient)" smoke.log || true
echo "wall_s = $(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.2f", b - a }')"
grep -q '^smoke = 1' smoke.log
