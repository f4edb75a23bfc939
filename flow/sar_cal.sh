#!/usr/bin/env bash
# sar_cal through the stock flow
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/sar_cal.sh OUTPUT_FOLDER" >&2
    exit 2
fi

flow_dir="$(cd "$(dirname "$0")" && pwd)"
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# Check the stock flow and its tools
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in $FLOW_HOME" >&2; exit 1; }
env time true >/dev/null 2>&1 || { echo "flow: the time program is missing" >&2; exit 1; }

mkdir -p "$1"
work="$(cd "$1" && pwd)"

# Clear an earlier run
# The stock Makefile does not track the design configuration, so old results would be kept.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run from the output folder
# Some steps write into the working directory, so the flow runs there rather than in FLOW_HOME.
echo "flow: sar_cal into $work"
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
echo "flow: sar_cal finished"
