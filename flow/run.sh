#!/usr/bin/env bash
# Boot sequencer through the kit's stock OpenROAD flow, then its figures
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
stage=ihp-sg13g2/otp_sequencer/base

rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

# Flow
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 OR_SEED=1 >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "the flow failed; its log is $work/flow.log" >&2
  exit 1
fi

python3 flow/flow_figures.py "$work/logs/$stage" "$work/reports/$stage"
