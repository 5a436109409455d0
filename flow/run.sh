#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$run"
run=$(cd "$run" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
flow=(make -C "$run" -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2)
results=$run/results/ihp-sg13g2/cal_logic/base
reports=$run/reports/ihp-sg13g2/cal_logic/base

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long, so TMPDIR is kept short.
export TMPDIR=/tmp

fail() {
    echo "flow: $1, see $2" >&2
    tail -n 20 "$2" >&2
    exit 1
}

# ROUTING GRID
# The platform's tracks miss the cells' 0.48 by 0.42 um grid, which triples the routing time.
cat > "$run/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
cat > "$run/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# FLOW
"${flow[@]}" MAKE_TRACKS="$run/make_tracks.tcl" FASTROUTE_TCL="$run/fastroute.tcl" \
    > "$run/flow.log" 2>&1 || fail "the flow failed" "$run/flow.log"
[[ -s $results/6_final.odb && -s $results/6_final.spef ]] || fail "no routed design" "$run/flow.log"

# SIGN-OFF TIMING AND CHECKS
export FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_SDC=$root/flow/cal_logic.sdc
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libraries=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [[ -n $libraries ]] || fail "no $variable" "$run/flow.log"
    FLOW_CHECK=$corner FLOW_LIBERTY=$libraries openroad -no_init -exit "$root/flow/slack.tcl" \
        > "$run/slack_$corner.log" 2>&1 || fail "timing at $corner failed" "$run/slack_$corner.log"
done
FLOW_CHECK=layout openroad -no_init -exit "$root/flow/slack.tcl" \
    > "$run/layout.log" 2>&1 || fail "the layout checks failed" "$run/layout.log"

python3 "$root/flow/report.py" --layout "$run/layout.log" \
    slow="$run/slack_slow.log" fast="$run/slack_fast.log"
