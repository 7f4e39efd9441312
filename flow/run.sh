#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : place and route the trim controller with ORFS
# ----------------------------------------------------------------------------

set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
work=$root/build/flow

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

if [ -z "${FLOW_HOME:-}" ] || [ ! -r "$FLOW_HOME/Makefile" ]; then
  echo "error: FLOW_HOME does not hold the ORFS flow" >&2
  exit 2
fi

# Start empty to avoid reading a report left by an earlier run.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

make -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  NUM_CORES="${NUM_CORES:-2}" \
  finish
