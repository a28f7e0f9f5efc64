#!/usr/bin/env bash
# Runs the stock ORFS flow on iroboost_cal and reports its violations, slack and power
set -euo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/.."
root="$(pwd)"
work="build/flow"
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
slow_lib="$lib_dir/sky130_fd_sc_hd__ss_n40C_1v28.lib"
fast_lib="$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib"
typical_lib="$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib"

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# Flow
rm -rf "$work"
mkdir -p "$work"
make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
    > "$work/flow.log" 2>&1 || fail "the flow failed, see $work/flow.log"

results="$work/results/sky130hd/iroboost_cal/base"
reports="$work/reports/sky130hd/iroboost_cal/base"
logs="$work/logs/sky130hd/iroboost_cal/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [[ -s "$file" ]] || fail "missing $file"
done
# The router leaves its report empty when it ends clean
[[ -e "$reports/5_route_drc.rpt" ]] || fail "missing $reports/5_route_drc.rpt"

# Routing DRC and antenna violations
drc_listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
read -r drc antenna_nets antenna_pins < <(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
        "detailedroute__antenna__violating__pins"]
print(" ".join(str(int(metrics[key])) for key in keys))
PY
) || fail "unreadable metrics in $logs/5_2_route.json"
[[ -n "$antenna_pins" ]] || fail "unreadable metrics in $logs/5_2_route.json"
(( drc_listed > drc )) && drc=$drc_listed

# Sign-off timing, one corner a session
sta_run() {
    STA_ODB="$results/6_final.odb" STA_SPEF="$results/6_final.spef" \
    STA_SDC="flow/constraint.sdc" STA_LIB="$2" STA_MODE="$3" \
        openroad -no_init -exit -threads 1 flow/sta.tcl > "$work/sta_$1.log" 2>&1 \
        || fail "OpenSTA failed, see $work/sta_$1.log"
}

slacks=()
for corner in slow fast; do
    lib="$slow_lib"
    [[ "$corner" == fast ]] && lib="$fast_lib"
    sta_run "$corner" "$lib" timing
    log="$work/sta_$corner.log"
    grep -qE '^\[(WARNING|ERROR) STA' "$log" && fail "OpenSTA warnings in $log"
    for kind in max min; do
        value=$(sed -nE "s/^worst slack $kind (-?[0-9.]+).*/\1/p" "$log")
        [[ -n "$value" ]] || fail "no $kind slack in $log"
        slacks+=("$value")
    done
done
worst=$(printf '%s\n' "${slacks[@]}" | sort -g | head -n 1)

# Typical power with the clock running
sta_run typical "$typical_lib" power
power=$(awk '$1 == "Total" && NF >= 5 { print $5 * 1e6; exit }' "$work/sta_typical.log")

echo "violations = $((drc + antenna_nets))"
echo "worst_slack_ns = $worst"
[[ -n "$power" ]] || fail "no total power in $work/sta_typical.log"
echo "logic_power_uw = $power"
