#!/usr/bin/env bash
# Sequencer flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=build/flow
mkdir -p $work

# Elaborate the SystemVerilog for the flow's reader
echo "flow: elaborating rtl/burst_seq.sv" >&2
yosys -q -p "read_slang rtl/burst_seq.sv; hierarchy -top burst_seq; proc; opt_clean; write_verilog -noattr $work/burst_seq.v" >&2

# Run the stock flow to a routed block
echo "flow: running OpenROAD-flow-scripts" >&2
export FLOW_ROOT=$root TMPDIR=/tmp
make -s -f $FLOW_HOME/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$root/$work \
    NUM_CORES=2 > $work/flow.log 2>&1 || { tail -30 $work/flow.log >&2; exit 1; }

results=$work/results/ihp-sg13g2/burst_seq/base
logs=$work/logs/ihp-sg13g2/burst_seq/base
[ -f $results/6_final.odb ] || { echo "flow: no routed database" >&2; exit 1; }

# Time the routed block at each corner
setup=""; hold=""
for corner in slow fast; do
    report=$(FLOW_RESULTS=$results FLOW_CORNER=$corner openroad -no_splash -exit flow/report.tcl 2>&1)
    max=$(echo "$report" | sed -n 's/^worst slack max \([-0-9.e]*\)$/\1/p')
    min=$(echo "$report" | sed -n 's/^worst slack min \([-0-9.e]*\)$/\1/p')
    [ -n "$max" ] && [ -n "$min" ] || { echo "flow: no slack report at $corner" >&2; echo "$report" | tail -5 >&2; exit 1; }
    echo "flow: $corner corner, setup slack $max ns, hold slack $min ns" >&2
    setup="$setup $max"
    hold="$hold $min"
done

# Count routing violations
route=$(sed -n 's/.*DRT-0199\]  *Number of violations = \([0-9]*\)\.$/\1/p' $logs/5_2_route.log | tail -1)
[ -n "$route" ] || { echo "flow: no violation count in the route log" >&2; exit 1; }

echo "setup_slack_ns = $(printf '%s\n' $setup | sort -g | head -1)"
echo "hold_slack_ns = $(printf '%s\n' $hold | sort -g | head -1)"
echo "route_violations = $route"
