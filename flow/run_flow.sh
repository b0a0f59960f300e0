#!/usr/bin/env bash
# Conversion control flow
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 WORK_DIR" >&2
  exit 2
fi
here="$(cd "$(dirname "$0")" && pwd)"
work="$(mkdir -p "$1" && cd "$1" && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# Give the tools a home of their own
if [ -z "${HOME:-}" ] || [ ! -w "${HOME}" ]; then
  export HOME="$work/home"
  mkdir -p "$HOME"
fi

# Run synthesis to the final layout
echo "flow: ORFS finish for control in $work" >&2
cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish
