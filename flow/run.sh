#!/usr/bin/env bash
# nerpipe logic flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
work=$out/orfs
results=$work/results/ihp-sg13g2/nerpipe_logic/base
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
parser_path=$PATH

# Check the tools
for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no flow Makefile in $FLOW_HOME" >&2; exit 1; }

# Run the flow's scripts with the system Python, which has PyYAML, rather than the project's own environment.
PATH=$(printf '%s' "$PATH" | tr ':' '\n' | grep -v -x -F "$root/build/venv/bin" | paste -sd: -)
export PATH

# Run the stock flow in its own work folder, from a clean start
echo "flow: synthesis to routing in $work"
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish) > "$out/flow.log" 2>&1 || { tail -n 40 "$out/flow.log" >&2; echo "flow: the flow failed, see $out/flow.log" >&2; exit 1; }
echo "flow: the flow took $(( $(date +%s) - start )) s"

# Time the routed logic with one library loaded at a time
for corner in slow fast typ; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ) liberty=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  echo "flow: timing at the $corner corner"
  NERPIPE_CORNER=$corner NERPIPE_LIBERTY=$liberty NERPIPE_SDC="$root/flow/constraint.sdc" \
  NERPIPE_RESULTS=$results NERPIPE_REPORT="$out/$corner.rpt" \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/measure.tcl" > "$out/$corner.log" 2>&1 \
    || { tail -n 20 "$out/$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done

# Print the figures
cd "$root"
PATH=$parser_path python3 -m nerpipe.flow "$out"
