#!/usr/bin/env bash
# the sequencer's reset test and its self-checking bench, in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}/logic
rm -rf "$work"
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/reset.vvp" "$root/verif/pha_seq_reset_tb.sv" "$root/rtl/pha_seq.sv"
vvp -n "$work/reset.vvp" | tee "$work/reset.log"
grep -q "^reset_unknowns = " "$work/reset.log" || { echo "reset test printed no count" >&2; exit 1; }

iverilog -g2012 -Wall -o "$work/bench.vvp" "$root/verif/pha_seq_tb.sv" "$root/model/pha_top_model.sv" "$root/rtl/pha_seq.sv"
vvp -n "$work/bench.vvp" | tee "$work/bench.log"
grep -q "^failures = " "$work/bench.log" || { echo "self-checking bench printed no count" >&2; exit 1; }
