#!/bin/bash
# usage: flow/run.sh RUN_FOLDER [make target...]
set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: $0 RUN_FOLDER [target...]" >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
shift
flow_home=${FLOW_HOME:-/opt/orfs/flow}
targets=${*:-finish}

case "$work/" in
    "$here"/* | "$flow_home"/*) echo "run folder $work is inside the flow's sources" >&2; exit 2 ;;
esac

start=$(date +%s)
make -C "$flow_home" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=base NUM_CORES="${NUM_CORES:-1}" $targets 2>&1 | tee "$work/flow.log"
status=${PIPESTATUS[0]}
echo "flow_seconds = $(( $(date +%s) - start ))" | tee "$work/flow_time.txt"
exit "$status"
