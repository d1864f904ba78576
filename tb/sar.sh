#!/bin/sh
# Compiles and runs the calibration logic's bench and reset test; prints failures = N.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
out="${SIGNOFF_DIR:-$root/build/sar}"
mkdir -p "$out"
rm -f "$out/bench.log" "$out/reset.log"

iverilog -g2012 -o "$out/hg_cal_tb.vvp" "$root/tb/hg_cal_tb.sv" "$root/rtl/hg_cal.sv"
iverilog -g2012 -o "$out/hg_cal_reset_tb.vvp" "$root/tb/hg_cal_reset_tb.sv" "$root/rtl/hg_cal.sv"
vvp -n "$out/hg_cal_tb.vvp" > "$out/bench.log"
vvp -n "$out/hg_cal_reset_tb.vvp" > "$out/reset.log"

cd "$root"
python3 -m hgmeas sar "$out/bench.log" "$out/reset.log"
