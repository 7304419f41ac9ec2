#!/bin/sh
set -eu

fail() {
  echo "flow.sh: $*" >&2
  exit 1
}

[ -f logic/config.mk ] || fail "run from the project's root"
: "${FLOW_HOME:?flow.sh: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow.sh: PDK_ROOT is not set}"

project=$(pwd -P)
out=${SIGNOFF_DIR:-build/logic}
case $out in
  /*) ;;
  *) out=$project/$out ;;
esac
results=$out/results/sky130hd/rx_sync/base
reports=$out/reports/sky130hd/rx_sync/base
timing=$out/timing
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane

# flow
# ORFS doesn't track its config as a dependency, so every run starts from synthesis
for folder in logs objects reports results; do
  rm -rf "$out/$folder/sky130hd/rx_sync"
done
rm -rf "$timing" "$out/rx_sync.gds"
mkdir -p "$timing"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$project/logic/config.mk" WORK_HOME="$out" > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  fail "the flow failed, see $out/flow.log"
fi
[ -f "$results/6_final.gds" ] || fail "the flow wrote no 6_final.gds"
[ -f "$results/6_final.odb" ] || fail "the flow wrote no 6_final.odb"
cp "$results/6_final.gds" "$out/rx_sync.gds"

# timing, one corner loaded at a time
run_corner() {
  corner=$1
  TIMING_LIBERTY=$liberty/sky130_fd_sc_hd__$2.lib \
  TIMING_RULES=$rules/rules.openrcx.sky130A.$3.calibre \
  TIMING_ODB=$results/6_final.odb \
  TIMING_SPEF=$timing/$corner.spef \
  TIMING_SDC=$project/logic/rx_sync.sdc \
    openroad -exit -no_init -no_splash -threads "${NUM_CORES:-2}" "$project/logic/timing.tcl" \
    > "$timing/$corner.log" 2>&1 || fail "timing at the $corner corner failed, see $timing/$corner.log"
}
run_corner slow ss_100C_1v60 max
run_corner fast ff_n40C_1v95 min

number() {
  printf '%s\n' "$1" | grep -Eqx -- '-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?' || fail "$2: no number read"
  printf '%s\n' "$1"
}

figure() {
  value=$(sed -n "s/^figure $2 = //p" "$1")
  [ "$(printf '%s\n' "$value" | wc -l)" -eq 1 ] || fail "$2: not one value in $1"
  number "$value" "$2"
}

setup_slow=$(figure "$timing/slow.log" setup_slack_ns)
hold_slow=$(figure "$timing/slow.log" hold_slack_ns)
setup_fast=$(figure "$timing/fast.log" setup_slack_ns)
hold_fast=$(figure "$timing/fast.log" hold_slack_ns)
cells=$(figure "$timing/slow.log" cells)
area=$(figure "$timing/slow.log" area_um2)

# detailed-route drc
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no detailed-route DRC report $drc_report"
drc=$(grep -c '^violation type:' "$drc_report" || true)
if [ "$drc" -eq 0 ] && grep -q '[^[:space:]]' "$drc_report"; then
  fail "unread lines in $drc_report"
fi
drc=$(number "$drc" drc_violations)

# power of the flow at the fast corner, in watts in the report
power_report=$reports/6_finish.rpt
[ -f "$power_report" ] || fail "no final report $power_report"
power=$(awk '
  /^Corner: / { corner = $2; next }
  corner == "fast" && /Power \(Watts\)/ { watts = 1; next }
  corner == "fast" && watts && $1 == "Total" { print $5; exit }
' "$power_report")
power=$(number "$power" power_mw)
power=$(awk -v watts="$power" 'BEGIN { printf "%.3f", watts * 1000 }')

echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "drc_violations = $drc"
echo "cells = $cells"
echo "area_um2 = $area"
echo "power_mw = $power"
