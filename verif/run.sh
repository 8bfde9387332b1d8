#!/usr/bin/env bash
# Controller logic bench, run from the repository root: bash verif/run.sh [PARAMETER_FILE...]
set -euo pipefail

# The model's bench runs once with each corner's parameters, because the
# write-safe floor, and so the write_unsafe flag, differs between corners, and
# at aging shifts of 0 and 50 mV. The first file also runs at 25 mV, between
# the given floors, and at 75 mV, beyond them, where the flag is unknown.
if (( $# > 0 )); then
  params=("$@")
else
  params=(model/params/{tt,ss,ff,sf,fs}.params)
fi
out=${SIGNOFF_DIR:-build/logic}
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
flags=(-g2012 -DFUNCTIONAL -DUNIT_DELAY=#0)
cells=("$kit/primitives.v" "$kit/sky130_fd_sc_hd.v")
netlist=build/controller.v

fail() {
  echo "verif/run.sh: $*" >&2
  exit 1
}

# inputs
command -v iverilog > /dev/null || fail "iverilog not found"
command -v vvp > /dev/null || fail "vvp not found"
for file in "${params[@]}"; do
  [[ -f $file ]] || fail "no parameter file $file"
done
for file in "${cells[@]}" rtl/controller.sv model/intwordlinesram_model.sv; do
  [[ -f $file ]] || fail "missing $file"
done
[[ -f $netlist ]] || fail "no $netlist, run make controller"
[[ $netlist -nt rtl/controller.sv ]] || fail "$netlist is not newer than rtl/controller.sv, run make controller"

mkdir -p "$out"
rm -f "$out"/logic_tb*.vvp "$out"/logic_tb*.log "$out"/reset_*.vvp "$out"/reset_*.log "$out"/*.compile.log

compile() {
  local name=$1
  shift
  if ! iverilog "${flags[@]}" -o "$out/$name.vvp" "$@" "${cells[@]}" > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log" >&2
    fail "$name does not compile"
  fi
}

# runs one testbench and prints its figure, which must appear once in a run that ends at $finish
simulate() {
  local name=$1 figure=$2 params=${3:-tt.params} log=$out/${4:-$1}.log dvp=${5:-0}
  if ! (cd "$out" && vvp -n "$name.vvp" "+model_params=$params" "+dvp_mv=$dvp") > "$log" 2>&1; then
    cat "$log" >&2
    fail "vvp failed on $name"
  fi
  grep -v -E "^$figure = " "$log" >&2 || true
  local lines
  lines=$(grep -c -E "^$figure = [0-9]+$" "$log" || true)
  [[ $lines == 1 ]] || fail "$name printed $lines lines of $figure"
  grep -q -E '\$finish called' "$log" || fail "$name did not reach \$finish"
  sed -n -E "s/^$figure = ([0-9]+)$/\1/p" "$log"
}

compile logic_tb verif/logic_tb.sv model/intwordlinesram_model.sv rtl/controller.sv
compile reset_rtl verif/reset_tb.sv rtl/controller.sv
compile reset_netlist verif/reset_tb.sv "$netlist"

failures=0
for file in "${params[@]}"; do
  corner=$(basename "$file" .params)
  cp "$file" "$out/$corner.params"
  shifts=(0 50)
  [[ $file == "${params[0]}" ]] && shifts+=(25 75)
  for dvp in "${shifts[@]}"; do
    found=$(simulate logic_tb failures "$corner.params" "logic_tb_${corner}_dvp$dvp" "$dvp")
    echo "logic_tb with $file at dVp $dvp mV: $found failed checks" >&2
    failures=$((failures + found))
  done
done
unknown_rtl=$(simulate reset_rtl reset_unknown_outputs "$corner.params")
unknown_netlist=$(simulate reset_netlist reset_unknown_outputs "$corner.params")

echo "failures = $failures"
echo "reset_unknown_outputs = $((unknown_rtl + unknown_netlist))"
