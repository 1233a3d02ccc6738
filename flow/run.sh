#!/usr/bin/env bash
# ============================================================================
# run.sh: OpenROAD flow of the converter logic on sky130_fd_sc_hd
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=${1:-${FLOW_BUILD:-build/flow}}
threads=${FLOW_THREADS:-2}

: "${FLOW_HOME:?FLOW_HOME must point to the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point to the folder that holds sky130A}"

# Relative build folders count from the project root.
case $build in
    /*) ;;
    *)  build=$root/$build ;;
esac
mkdir -p "$build"

# The flow's make runs in the build folder, so that nothing it writes outside
# WORK_HOME lands in the source tree or in FLOW_HOME.
make -C "$build" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$build" \
    FLOW_VARIANT=base \
    NUM_CORES="$threads" \
    finish
