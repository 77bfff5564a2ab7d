#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# run.sh  Mode logic through the kit's stock OpenROAD flow
#-------------------------------------------------------------------------------
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$(realpath -m "${SIGNOFF_DIR:-$ROOT/build/flow}")
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
ORFS=$WORK/orfs
RESULTS=$ORFS/results/ihp-sg13g2/swctl/base
LOGS=$ORFS/logs/ihp-sg13g2/swctl/base
DRC_DECK=$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc

fail() { echo "flow: $*" >&2; exit 1; }

case "${1:-}" in
  "")      write=0 ;;
  --write) write=1 ;;
  *)       fail "usage: flow/run.sh [--write]" ;;
esac

#--- Tools ---------------------------------------------------------------------
for tool in make yosys openroad klayout iverilog vvp python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
[[ -f $FLOW_HOME/Makefile ]] || fail "no OpenROAD-flow-scripts at $FLOW_HOME"
[[ -f $DRC_DECK ]]           || fail "no DRC deck at $DRC_DECK"

#--- Flow ----------------------------------------------------------------------
rm -rf "$ORFS"
mkdir -p "$ORFS"
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$ORFS" NUM_CORES=2 \
  > "$WORK/orfs.log" 2>&1 || fail "the flow stopped; see $WORK/orfs.log"

#--- Layout DRC ----------------------------------------------------------------
# Density rules are left out: fill is drawn over the whole chip, not this block.
klayout -zz -rd in_gds="$RESULTS/6_final.gds" -rd report_file="$WORK/drc.lyrdb" \
  -rd densityRules=false -r "$DRC_DECK" > "$WORK/drc.log" 2>&1 || fail "KLayout DRC stopped; see $WORK/drc.log"

#--- Routed netlist ------------------------------------------------------------
python3 "$ROOT/benches/logic.py" --netlist "$RESULTS/6_final.v" --out "$WORK/gates" > "$WORK/gates.txt"
grep -qx "failures = 0" "$WORK/gates.txt" && grep -qx "unknown_outputs = 0" "$WORK/gates.txt" \
  || fail "the routed netlist fails the logic bench; see $WORK/gates"

python3 "$ROOT/flow/to_spice.py" "$RESULTS/6_final.v" "$WORK/swctl.sp"
if (( write )); then
  cp "$WORK/swctl.sp" "$ROOT/ip/swctl.sp"
else
  cmp -s "$WORK/swctl.sp" "$ROOT/ip/swctl.sp" \
    || fail "ip/swctl.sp is not the routed netlist $WORK/swctl.sp; run make flow"
fi

#--- Figures -------------------------------------------------------------------
python3 "$ROOT/flow/report.py" "$LOGS/6_report.json" "$LOGS/5_2_route.json" "$WORK/drc.lyrdb"
