#!/usr/bin/env bash
# Decimator through ORFS to a routed database, then timed at each Liberty corner on its own
set -euo pipefail

build=$(realpath -m "${1:?usage: flow/run.sh BUILD_FOLDER}")
source_dir=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done

# Yosys's abc writes its scratch files under TMPDIR
export TMPDIR=/tmp
export NUM_CORES=2
mkdir -p "$build"
cd "$build"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$build" route

platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$build/results/ihp-sg13g2/decimator/base"
for corner in slow fast; do
    case $corner in
        slow) lib="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) lib="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    TIMING_LIB="$lib" TIMING_ODB="$results/5_route.odb" TIMING_SDC="$source_dir/decimator.sdc" \
        TIMING_SPEF="$build/decimator_$corner.spef" RCX_RULES="$platform/rcx_patterns.rules" \
        openroad -no_init -threads 2 -exit "$source_dir/timing.tcl" > "$build/timing_$corner.log" 2>&1 \
        || { echo "run.sh: timing at $corner failed, see $build/timing_$corner.log" >&2; exit 1; }
done
