#!/usr/bin/env bash
# ------------------------------------------------------------------------------
#  seq_sim.sh    Compile and run one sequencer testbench
# ------------------------------------------------------------------------------

# Usage: tb/seq_sim.sh TOP FIGURE...
# Runs tb/TOP.sv against the RTL and fails unless every named figure is
# printed as a whole number. The RTL is rtl/NAME.sv, where TOP is NAME_tb or
# NAME_reset_tb.

set -euo pipefail

top=$1
shift
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq/$top}
mkdir -p "$work"

design=${top%_tb}
design=${design%_reset}
rtl=$root/rtl/$design.sv
[ -f "$rtl" ] || { echo "seq_sim: no RTL $rtl for $top" >&2; exit 1; }

for tool in iverilog vvp; do
    command -v $tool > /dev/null || { echo "seq_sim: $tool not found" >&2; exit 1; }
done

iverilog -g2012 -Wall -o "$work/$top.vvp" -s "$top" "$rtl" "$root/tb/$top.sv"

# A bench that runs out of events ends with status 0 and no figures, so each
# named figure must be printed as well.
status=0
vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1 || status=$?
cat "$work/$top.log"
[ $status -eq 0 ] || { echo "seq_sim: vvp exited with $status" >&2; exit 1; }

for figure in "$@"; do
    grep -Eq "^$figure = [0-9]+$" "$work/$top.log" \
        || { echo "seq_sim: $top printed no $figure" >&2; exit 1; }
done
