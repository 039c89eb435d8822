#!/usr/bin/env bash
# SAR logic through the OpenROAD flow

set -euo pipefail

if [[ $# -ne 1 ]]; then
    echo "usage: flow/run_flow.sh OUTPUT_FOLDER" >&2
    exit 2
fi

# The stock flow's Makefile runs its steps one after another; a parallel make that calls this script
# (make -j) would hand its job flags down and the flow would start a step before its inputs exist.
unset MAKEFLAGS MFLAGS MAKELEVEL

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
cd "$root"

kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
orfs=$out/orfs
results=$orfs/results/sky130hd/sar_logic/base
reports=$orfs/reports/sky130hd/sar_logic/base
routed=$results/6_final.odb
start=$(date +%s)

fail() {
    echo "ERROR flow: $*"
    exit 1
}

# Run the stock flow from synthesis to the final report
echo "flow: synthesis to final report in $orfs"
rm -rf "$orfs"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" finish \
        > "$out/orfs.log" 2>&1; then
    tail -30 "$out/orfs.log"
    fail "the OpenROAD flow stopped, see $out/orfs.log"
fi
[[ -s $routed ]] || fail "no $routed"
echo "flow: $(grep -c 'dlclkp' "$results/1_2_yosys.v") integrated clock gates after synthesis"

# Count what the detailed router left
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "no $drc_report"
drc_violations=$(grep -c '^violation type' "$drc_report" || true)
echo "flow: $drc_violations DRC violations after detailed routing"

# Time the routed block at each corner on its own
mkdir -p "$out/sta"
declare -A corner_lib=([slow]=ss_100C_1v60 [fast]=ff_n40C_1v95)
declare -A corner_rc=([slow]=max [fast]=min)
for corner in slow fast; do
    echo "flow: timing at $corner (${corner_lib[$corner]}, ${corner_rc[$corner]} RC)"
    CORNER=$corner CORNER_LIB=$kit_lib/sky130_fd_sc_hd__${corner_lib[$corner]}.lib \
        RCX_RULES=$rcx_rules.${corner_rc[$corner]}.calibre ROUTED_ODB=$routed \
        SDC=$root/flow/sar_logic.sdc REPORT_DIR=$out/sta \
        openroad -no_init -threads 1 -exit flow/corner_timing.tcl > "$out/sta/$corner.log" 2>&1 \
        || { tail -20 "$out/sta/$corner.log"; fail "timing at $corner stopped"; }
    grep "^$corner " "$out/sta/$corner.log" | sed 's/^/flow:   /'
done

# Hold the constraints to a clean check_setup
# CMPCLK is the forwarded comparator clock, so it has no output delay and is
# the one endpoint that check_setup may list.
for corner in slow fast; do
    unexpected=$(grep -v -e '^Warning: There is 1 output port missing set_output_delay.$' \
        -e '^Warning: There is 1 unconstrained endpoint.$' -e '^  CMPCLK$' -e '^$' \
        "$out/sta/$corner.check_setup.rpt" || true)
    [[ -z $unexpected ]] || fail "check_setup at $corner: $unexpected"
done

# Take the worst of both corners
worst() {
    grep -h "^[a-z]* $1 = " "$out/sta/slow.log" "$out/sta/fast.log" | awk '{print $4}' | sort -g | head -1
}
setup_slack=$(worst setup_slack_ns)
hold_slack=$(worst hold_slack_ns)
electrical=$(grep -h "^[a-z]* electrical_violations = " "$out/sta/slow.log" "$out/sta/fast.log" \
    | awk '{sum += $4} END {print sum}')
[[ -n $setup_slack && -n $hold_slack && -n $electrical ]] || fail "a corner printed no slack"

# Run the logic bench's power workload for its VCD
echo "flow: VCD from the power workload of logic_bench (make logic-vcd)"
mkdir -p "$out/activity"
make -s logic-vcd LOGIC_VCD="$out/activity/logic.vcd" > "$out/activity/bench.log" 2>&1 \
    || { tail -20 "$out/activity/bench.log"; fail "the power workload failed"; }
[[ -s $out/activity/logic.vcd ]] || fail "the testbench wrote no VCD"
python3 flow/vcd_activity.py "$out/activity/logic.vcd" --out "$out/activity/activity.txt" \
    --scope-out "$out/activity/scope.txt" | sed 's/^/flow: /'

# Report power at the typical corner with that activity
echo "flow: power at tt_025C_1v80, nominal RC"
TYPICAL_LIB=$kit_lib/sky130_fd_sc_hd__tt_025C_1v80.lib RCX_RULES=$rcx_rules.nom.calibre \
    ROUTED_ODB=$routed SDC=$root/flow/sar_logic.sdc REPORT_DIR=$out/sta \
    VCD=$out/activity/logic.vcd VCD_SCOPE=$(cat "$out/activity/scope.txt") ACTIVITY=$out/activity/activity.txt \
    openroad -no_init -threads 1 -exit flow/typical_power.tcl > "$out/sta/typical.log" 2>&1 \
    || { tail -20 "$out/sta/typical.log"; fail "the power run stopped"; }
gated_bits=$(sed -n 's/^gated_order_bits = //p' "$out/sta/typical.log")
antenna_nets=$(sed -n 's/^antenna_nets = //p' "$out/sta/typical.log")
vcd_nets=$(sed -n 's/^vcd_nets = //p' "$out/sta/typical.log")
nets=$(sed -n 's/^nets = //p' "$out/sta/typical.log")
power=$(sed -n 's/^logic_power_uw = //p' "$out/sta/typical.log")
[[ -n $gated_bits && -n $antenna_nets && -n $vcd_nets && -n $power ]] || fail "the power run printed no figures"
(( gated_bits == 384 )) || fail "$gated_bits of the 384 order register bits are clocked through the write clock gate"
(( vcd_nets > 0 )) || fail "no net of the routed block matches a name in the VCD"
echo "flow: all 384 order register bits are clocked through the write clock gate"
echo "flow: $vcd_nets of $nets nets take their activity from the VCD, the rest is propagated"
echo "flow: $antenna_nets nets break the antenna rules"
echo "flow: $electrical slew, capacitance and fanout violations over both corners"

end=$(date +%s)
cpu=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
echo "flow: done in $((end - start)) s wall, $((cpu / $(getconf CLK_TCK))) s CPU"

# Print the figures
echo "route_violations = $((drc_violations + antenna_nets))"
echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "logic_power_uw = $power"
