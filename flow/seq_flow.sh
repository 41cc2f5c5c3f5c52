#!/usr/bin/env bash
# ------------------------------------------------------------------------------
#  seq_flow.sh    Sequencer place and route with slack and DRC
# ------------------------------------------------------------------------------

set -euo pipefail

# Usage: flow/seq_flow.sh [DESIGN], the channel's loirx_seq or the column's
# loirx_col_seq. Each has its RTL in rtl/ and its constraints in flow/.
design=${1:-loirx_seq}
root=$(cd "$(dirname "$0")/.." && pwd)
[ -f "$root/rtl/$design.sv" ] && [ -f "$root/flow/$design.sdc" ] \
    || { echo "seq_flow: no RTL or constraints for $design" >&2; exit 1; }
work=$root/build/flow/$design
results=$work/results/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

for tool in make yosys openroad; do
    command -v $tool > /dev/null || { echo "seq_flow: $tool not found" >&2; exit 1; }
done

# Flow
# The flow runs from a clean folder so that no stale result is reported.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" SEQ_DESIGN="$design" WORK_HOME="$work" NUM_CORES=2 \
        > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "seq_flow: flow failed, log in $work/flow.log" >&2
    exit 1
fi
echo "seq_flow: flow took $(( $(date +%s) - start )) s" >&2

# Routing violations
violations=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$violations" ] || { echo "seq_flow: no violation count in 5_2_route.log" >&2; exit 1; }

# Slack at both corners
# The SDC carries the 5% derates, so the figures include them. With no corner
# named, worst_slack is the worst of the two.
cat > "$work/slack.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $root/flow/$design.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
TCL
openroad -no_init -no_splash -exit -threads 2 "$work/slack.tcl" > "$work/slack.log" 2>&1 \
    || { cat "$work/slack.log" >&2; exit 1; }

slack=$(grep -E '^(setup|hold)_slack_ns = -?[0-9.]+$' "$work/slack.log" || true)
[ "$(echo "$slack" | grep -c .)" -eq 2 ] || { cat "$work/slack.log" >&2; exit 1; }

echo "violations = $violations"
echo "$slack"
