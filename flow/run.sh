#!/usr/bin/env bash
# flow/run.sh: rtl/trokel_seq.sv through OpenROAD-flow-scripts on sky130hd,
# then OpenSTA on the routed, extracted result at the slow and fast corners.
#
#   bash flow/run.sh        (from anywhere; works in build/flow)
#
# Prints:
#   setup_slack_ns = X   worst setup slack over slow and fast (5% derate)
#   hold_slack_ns = Y    worst hold slack over slow and fast
#   violations = N       detailed-routing DRC count
# Exits non-zero if any step fails or a figure cannot be read.

set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

export TROKEL_ROOT="$ROOT"
export TMPDIR=/tmp               # a short TMPDIR: Yosys's abc hangs on a long one
export NUM_CORES=${NUM_CORES:-2}

WORK="$ROOT/build/flow"
RES="$WORK/results/sky130hd/trokel_seq/base"
LOGS="$WORK/logs/sky130hd/trokel_seq/base"
KIT_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

rm -rf "$WORK"
mkdir -p "$WORK"

# 1. The stock flow, synthesis to the final report.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" > "$WORK/flow.log" 2>&1; then
    tail -n 40 "$WORK/flow.log"
    echo "flow: the OpenROAD flow failed; see build/flow/flow.log" >&2
    exit 1
fi
for f in 6_final.odb 6_final.spef; do
    [ -s "$RES/$f" ] || { echo "flow: $RES/$f is missing" >&2; exit 1; }
done

# 2. OpenSTA on the routed layout with its extracted parasitics, one session
#    for each corner with that corner's Liberty alone, as sign-off times it;
#    the constraints as committed (with their 5% derate).
rm -f "$WORK/sta_paths.rpt"
for corner in slow fast; do
    case $corner in
        slow) lib=sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    cat > "$WORK/sta_$corner.tcl" <<EOF
read_db $RES/6_final.odb
read_liberty $KIT_LIB/$lib
read_sdc $ROOT/flow/constraint.sdc
read_spef $RES/6_final.spef
set_propagated_clock [all_clocks]
puts "sta setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "sta hold [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay min_max -format full_clock_expanded >> $WORK/sta_paths.rpt
report_checks -unconstrained -path_delay max -group_path_count 5 >> $WORK/sta_paths.rpt
EOF
    if ! openroad -no_init -no_splash -exit "$WORK/sta_$corner.tcl" \
            > "$WORK/sta_$corner.log" 2>&1; then
        tail -n 40 "$WORK/sta_$corner.log"
        echo "flow: OpenSTA failed at $corner; see build/flow/sta_$corner.log" >&2
        exit 1
    fi
done

worst() {  # least "sta KIND VALUE" over both corners' logs
    awk -v k="$1" '$1 == "sta" && $2 == k { n++; if (n == 1 || $3 + 0 < w) w = $3 + 0 }
                   END { if (n != 2) exit 1; printf "%.4f\n", w }' \
        "$WORK/sta_slow.log" "$WORK/sta_fast.log"
}
setup=$(worst setup) || { echo "flow: no setup slack in the STA logs" >&2; exit 1; }
hold=$(worst hold) || { echo "flow: no hold slack in the STA logs" >&2; exit 1; }

# 3. Detailed-routing violations, from the router's own metrics.
violations=$(python3 - "$LOGS/5_2_route.json" <<'EOF'
import json, sys
m = json.load(open(sys.argv[1]))
print(int(m["detailedroute__route__drc_errors"]))
EOF
) || { echo "flow: no DRC count in 5_2_route.json" >&2; exit 1; }

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
