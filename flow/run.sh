#!/usr/bin/env bash
# xo_trim through the stock OpenROAD flow
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")
out=${SIGNOFF_DIR:-$root/build/flow}
rtl=${XO_TRIM_RTL:-$root/rtl/xo_trim.sv}
rules_dir=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/openlane
started=$SECONDS

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Check tools and inputs
for tool in make openroad yosys klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
for file in "$rtl" "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" /opt/signoff/sdc.tcl \
    "$rules_dir/rules.openrcx.sky130A.max.calibre" "$rules_dir/rules.openrcx.sky130A.min.calibre"; do
  [ -f "$file" ] || fail "$file not found"
done

# Start from an empty work area
mkdir -p "$out"
cd "$out"
rm -rf logs objects reports results timing_slow.* timing_fast.* xo_trim_slow.spef xo_trim_fast.spef

export XO_TRIM_RTL=$(realpath "$rtl")
export XO_TRIM_FLOW=$flow_dir
export XO_TRIM_SDC=$flow_dir/constraint.sdc
# Give yosys-abc a scratch folder it can write, whatever the caller's TMPDIR.
export TMPDIR=/tmp
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" "DESIGN_CONFIG=$flow_dir/config.mk"
  "WORK_HOME=$out" NUM_CORES=2)

# Run the stock flow stage by stage
for stage in synth floorplan place cts route finish drc; do
  echo "flow: $stage ($((SECONDS - started)) s)"
  "${orfs[@]}" "$stage" >> flow.log 2>&1 || { tail -n 30 flow.log >&2; fail "$stage failed, see $out/flow.log"; }
done

# Time each corner on its own
# Slow Liberty with maximum RC, fast Liberty with minimum RC.
results=$out/results/sky130hd/xo_trim/base
reports=$out/reports/sky130hd/xo_trim/base
for corner in slow fast; do
  echo "flow: timing at the $corner corner ($((SECONDS - started)) s)"
  library=$("${orfs[@]}" "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: *//p")
  [ -f "$library" ] || fail "no Liberty file for the $corner corner"
  rules=$rules_dir/rules.openrcx.sky130A.$([ "$corner" = slow ] && echo max || echo min).calibre
  XO_TRIM_ODB=$results/6_final.odb XO_TRIM_LIB=$library XO_TRIM_RULES=$rules XO_TRIM_CORNER=$corner \
    XO_TRIM_SPEF=$out/xo_trim_$corner.spef XO_TRIM_REPORT=$out/timing_$corner.rpt \
    openroad -no_init -no_splash -threads 2 -exit "$flow_dir/sta.tcl" > "timing_$corner.log" 2>&1 \
    || { tail -n 30 "timing_$corner.log" >&2; fail "timing at the $corner corner failed"; }
done

# Print the figures
# violations adds the detailed router's DRC markers and check_antennas' violating nets after
# routing (from 5_2_route.json, the counts behind 5_route_drc.rpt and drt_antennas.log) to the
# items of the KLayout DRC run on the final GDS (6_drc.lyrdb).
python3 "$flow_dir/figures.py" --route "$out/logs/sky130hd/xo_trim/base/5_2_route.json" \
  --drc "$reports/6_drc.lyrdb" --timing "$out/timing_slow.rpt" "$out/timing_fast.rpt"
echo "flow: done in $((SECONDS - started)) s"
