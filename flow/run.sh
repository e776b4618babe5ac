#!/usr/bin/env bash
set -euo pipefail

repository=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$repository/build/flow

# Every run starts clean: the stock makefile does not track the SDC or the
# settings, so a stale stage would survive a change to either.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"

export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$repository/flow/config.mk" \
  NUM_CORES="${NUM_CORES:-4}" \
  OR_SEED=1 \
  finish
