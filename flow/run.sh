#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
work=$(mkdir -p "$work" && cd "$work" && pwd)
cores=${FLOW_CORES:-2}

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# stock flow
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
rm -f "$work"/sta_*.log "$work/phase_timing.spice"
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
}

for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || { echo "missing $results/$file" >&2; exit 1; }
done

# routing and antenna violations from the detailed router's own metrics
route_violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
' "$logs/5_2_route.json")
[[ $route_violations =~ ^[0-9]+$ ]] || { echo "unreadable violation count: $route_violations" >&2; exit 1; }

# slack at each Liberty corner alone, with the derate applied again after the flow's SDC
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    cat > "$work/sta_$corner.tcl" <<EOF
read_liberty $liberty
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef
set sta_recovery_removal_checks_enabled 1
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "corner_setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "corner_hold [sta::format_time [sta::worst_slack_cmd min] 4]"
report_check_types -max_slew -max_capacitance -max_fanout -violators
set liberty_file $liberty
source $root/flow/phase_timing.tcl
EOF
    openroad -exit -no_init -threads 1 "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 || {
        tail -n 20 "$work/sta_$corner.log" >&2
        echo "OpenSTA failed at the $corner corner" >&2
        exit 1
    }
done

worst() {
    local key=$1
    local values
    values=$(awk -v key="$key" '$1 == key {print $2}' "$work/sta_slow.log" "$work/sta_fast.log")
    [ "$(echo "$values" | grep -cE '^-?[0-9]+(\.[0-9]+)?$')" -eq 2 ] || {
        echo "unreadable $key in $work/sta_*.log" >&2
        return 1
    }
    echo "$values" | sort -g | head -n 1
}
setup=$(worst corner_setup)
hold=$(worst corner_hold)

# skew between each phase and its complement and the output slew, against the committed record
python3 "$root/flow/phase_timing.py" write "$work/phase_timing.spice" "$work/sta_slow.log" "$work/sta_fast.log"
stale=$(python3 "$root/flow/phase_timing.py" compare "$root/circuit/phase_timing.spice" "$work/phase_timing.spice" \
    | sed -n 's/^phase_timing_stale_ns = //p')
[[ $stale =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "no comparison with circuit/phase_timing.spice" >&2; exit 1; }

# the self-checking bench on the routed netlist
netlist_failures=$(SIGNOFF_DIR="$work/netlist_bench" "$root/bench/logic.sh" tb "$results/6_final.v" | sed -n 's/^failures = //p')
[[ $netlist_failures =~ ^[0-9]+$ ]] || { echo "no failure count from the netlist bench" >&2; exit 1; }

echo "route_violations = $route_violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "netlist_failures = $netlist_failures"
echo "phase_timing_stale_ns = $stale"
