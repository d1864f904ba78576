#!/bin/sh
# The flow bench: routes hg_cal afresh, then prints its worst slack and its violations.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
out="${SIGNOFF_DIR:-$root/build/flow_bench}"
work="$out/flow"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/hg_cal/base"
reports="$work/reports/ihp-sg13g2/hg_cal/base"

rm -rf "$work" "$out/drc"
mkdir -p "$out"
FLOW_WORK="$work" "$root/flow/run.sh" > "$out/flow.log" 2>&1 || {
  tail -20 "$out/flow.log" >&2
  echo "flow failed, see $out/flow.log" >&2
  exit 1
}

# each library corner in its own session
export HG_RESULTS="$results" HG_SDC="$root/flow/hg_cal/constraint.sdc"
HG_LIBERTY="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
  openroad -no_init -exit "$root/flow/hg_cal/timing.tcl" > "$out/timing_slow.log" 2>&1
HG_LIBERTY="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
  openroad -no_init -exit "$root/flow/hg_cal/timing.tcl" > "$out/timing_fast.log" 2>&1
openroad -no_init -exit "$root/flow/hg_cal/antenna.tcl" > "$out/antenna.log" 2>&1

# the kit's KLayout deck on the final GDS; density is left out, as the block has no metal fill
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
  --path="$results/6_final.gds" --topcell=hg_cal --run_dir="$out/drc" --mp=1 --no_density \
  > "$out/drc.log" 2>&1

cd "$root"
python3 -m hgmeas flow --timing "slow=$out/timing_slow.log" --timing "fast=$out/timing_fast.log" \
  --route-drc "$reports/5_route_drc.rpt" --antenna "$out/antenna.log" \
  --klayout "$out/drc/6_final_hg_cal_full.lyrdb"
