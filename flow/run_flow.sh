#!/bin/sh
# ============================================================================
#  run_flow.sh    stock OpenROAD flow on wake_seq, up to the final report
# ============================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The stock make lvs fails as installed, so the run stops at finish, which
# writes the final report and the GDS.
exec make -C "${FLOW_HOME:-/opt/orfs/flow}" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
