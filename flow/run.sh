#!/usr/bin/env bash
# Places and routes the controller with the stock ORFS flow for sky130hd, then prints its figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the installed SKY130 PDK}"
export PDK_ROOT
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# make controller runs the flow in a folder of its own, so that this bench can run beside the
# benches that use the controller's netlist
work=${FLOW_WORK:-$root/build/flow/run}
results=$work/results/sky130hd/controller/base
figures=$work/figures
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The slow pair sits 20 mV under the 1.62 V end of the supply, and the fast pair at 1.95 V,
# because the kit has no library at 1.98 V.
libraries=(ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95)

# ends of the duty-cycle range, percent of the period high
duty_ends=(45 55)
period_ns=5.0

fail() {
  echo "run.sh: $1" >&2
  if [[ -f ${2:-} ]]; then tail -n 30 "$2" >&2; fi
  exit 1
}

for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[[ -f $FLOW_HOME/Makefile ]] || fail "no ORFS Makefile in FLOW_HOME=$FLOW_HOME"
for library in "${libraries[@]}"; do
  [[ -f $liberty/sky130_fd_sc_hd__$library.lib ]] || fail "no $library Liberty under $liberty"
done

rm -rf "$work"
mkdir -p "$work" "$figures"
cd "$work"

# RTL to routed, filled and extracted block
# The SDC gives the flow its 50% clock with the duty-cycle uncertainty only without CLOCK_HIGH_NS.
unset CLOCK_HIGH_NS
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/controller.mk" WORK_HOME="$work" \
  NUM_CORES="$(nproc)" finish > flow.log 2>&1 || fail "the flow failed, see $work/flow.log" flow.log
[[ -f $results/6_final.odb && -f $results/6_final.spef ]] || fail "the flow left no 6_final.odb or .spef"

# design rules and size
RESULTS_DIR=$results REPORT=$figures/layout.rpt DRC_REPORT=$figures/drc.rpt \
  openroad -exit -no_init "$root/flow/layout.tcl" > layout.log 2>&1 \
  || fail "the layout report failed" layout.log

# slack at each candidate library and each end of the duty cycle, one session each
for library in "${libraries[@]}"; do
  for duty in "${duty_ends[@]}"; do
    name=${library}_high$duty
    high=$(python3 -c "print($period_ns * $duty / 100)")
    RESULTS_DIR=$results SDC_FILE=$root/flow/controller.sdc LIBERTY=$liberty/sky130_fd_sc_hd__$library.lib \
      CLOCK_HIGH_NS=$high REPORT=$figures/$name.rpt \
      openroad -exit -no_init "$root/flow/timing.tcl" > "timing_$name.log" 2>&1 \
      || fail "timing at $library, $duty% high, failed" "timing_$name.log"
  done
done

# area_um2 is the die area, the block's outline
python3 "$root/flow/figures.py" "$figures" --libraries "${libraries[@]}" --duty "${duty_ends[@]}"
