#!/bin/sh
# the logic through the stock ihp-sg13g2 flow, in WORK (default build/flow), with CONFIG
# (default config.mk, the 2 Gb/s build)
set -eu

design=$(cd "$(dirname "$0")" && pwd)
work=${1:-build/flow}
config=${2:-config.mk}
mkdir -p "$work"
cd "$work"

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/$config" WORK_HOME="$PWD" \
  NUM_CORES="${FLOW_CORES:-4}"
