#!/usr/bin/env bash
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must be set}"

# every run starts clean, so no stage is kept from an older RTL or configuration
rm -rf "$work"/{logs,objects,reports,results,sta}
mkdir -p "$work"

# one-thread copy of the kit's KLayout deck
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" \
    > "$work/sky130hd_one_thread.lydrc"
grep -q '^threads(1)$' "$work/sky130hd_one_thread.lydrc"

cd "$work"
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base finish drc
