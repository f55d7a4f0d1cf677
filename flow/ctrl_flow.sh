#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# ctrl_flow.sh    controller through the stock flow to a checked layout
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
threads=2
results=$work/results/ihp-sg13g2/ctrl/base
reports=$work/reports/ihp-sg13g2/ctrl/base

# clean start
mkdir -p "$work"
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/flow.log

# synthesis to routed layout
# Under make test the parent make's job server reaches the flow through
# MAKEFLAGS, and the flow's steps then run out of order, so it is dropped.
unset MAKEFLAGS MFLAGS MAKELEVEL
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads" \
  finish 2>&1 | tee "$work/flow.log"

# kit's minimal DRC deck on the final GDS
# The density rules are left out (densityRules=false): they hold over the
# whole chip or 800 um windows, and the chip's fill meets them, not the block.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd densityRules=false -rd threads=1 \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" 2>&1 | tee "$work/drc.log"
