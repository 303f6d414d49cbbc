#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh: stock OpenROAD flow on the logic into build/flow
# ---------------------------------------------------------------------------
# Arguments go to the flow's Makefile (default: the whole flow).
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=${FLOW_WORK_HOME:-$(dirname "$here")/build/flow}
mkdir -p "$work"
exec make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 "$@"
