#!/usr/bin/env bash
# Route rom_bist with the stock OpenROAD flow and print its violations and slacks.
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run_flow.sh WORK_FOLDER" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME has no Makefile" >&2; exit 1; }

# Yosys's abc hangs under a long TMPDIR, so it gets a short one of its own.
short_tmp=$(mktemp -d /tmp/rbXXXX)
trap 'rm -rf "$short_tmp"' EXIT

export PROJECT_ROOT=$root
export NUM_CORES=${NUM_CORES:-3}
export TMPDIR=$short_tmp

# ORFS rebuilds only what is missing, so a rerun starts from nothing
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/flow.log

# ORFS's own Makefile is not safe under a parallel make: a `make -j` above this script hands its
# job server down and the floorplan's targets race, so the flow runs on its own serial make.
start=$(date +%s)
if ! MAKEFLAGS= MFLAGS= make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: make failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow wall time: $(( $(date +%s) - start )) s on $NUM_CORES cores" >&2

python3 "$root/flow/flow_report.py" "$work"
