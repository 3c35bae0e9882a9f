#!/usr/bin/env bash
# sequencer through the kit's stock flow at 32 MHz, then its slack at the
# slow and fast corners one at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/flow
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$work/results/ihp-sg13g2/pha_seq/base
logs=$work/logs/ihp-sg13g2/pha_seq/base

rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/pha_seq.mk" WORK_HOME="$work" PHA_ROOT="$root" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "stock flow failed" >&2; exit 1; }

# the detailed router's count after its last iteration
violations=$(python3 -c 'import json,sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json")
echo "route_violations = $violations"

for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    RESULTS=$results CORNER=$corner LIB=$liberty openroad -exit -no_init "$root/flow/sta.tcl" \
        > "$work/sta_$corner.log" 2>&1 || { cat "$work/sta_$corner.log"; exit 1; }
    grep -E "^(setup|hold)_${corner}_ns = " "$work/sta_$corner.log" || { cat "$work/sta_$corner.log"; exit 1; }
done
