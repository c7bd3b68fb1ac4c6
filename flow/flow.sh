#!/usr/bin/env bash
# ============================================================================
# flow.sh  the stock ORFS flow on lerset_logic, into build/flow
# ============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

# ---- tools
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing from PATH"; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] && [ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || {
  echo "flow: FLOW_HOME (${FLOW_HOME:-unset}) holds no ORFS with the ihp-sg13g2 platform"; exit 1; }

# ---- run
# yosys-abc writes its scratch files under TMPDIR.
export TMPDIR=/tmp
export LERSET_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
if ! { "${orfs[@]}" && "${orfs[@]}" drc; } > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow: ORFS failed, see build/flow/flow.log"
  exit 1
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s, results in build/flow/results/ihp-sg13g2/lerset_logic/base"
