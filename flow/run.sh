#!/bin/sh
# ----------------------------------------------------------------------------
# flow/run.sh   sar_trim through the stock flow
# ----------------------------------------------------------------------------
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=${FLOW_WORK:-$here/../build/flow/orfs}
mkdir -p "$work"
[ $# -gt 0 ] || set -- finish
exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  "$@"
