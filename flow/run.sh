#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
platform=$flow_home/platforms/ihp-sg13g2
reports=$work/reports/ihp-sg13g2/csa_sequencer/base
results=$work/results/ihp-sg13g2/csa_sequencer/base

# every run starts from the RTL
rm -rf "$work"
mkdir -p "$work"

# KLayout's kit library shares fixed names in the temp folder, so this run keeps its own; a short path,
# since Yosys's abc hangs on a long one
TMPDIR=$(mktemp -d /tmp/flow.XXXXXX)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

# synthesis to the final GDS
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# the flow's KLayout deck on the final GDS, without the density rules, which the chip's fill meets
if ! klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd densityRules=false -rd threads=1 -r "$platform/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1; then
  tail -n 20 "$work/drc.log" >&2
  echo "flow: KLayout DRC failed, see $work/drc.log" >&2
  exit 1
fi
