#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# decimator_flow.sh : sinc3 decimator routed and timed at two corners
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_dir=$root/flow
work=${SIGNOFF_DIR:-$root/build/decimator_flow}/run
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cores=2

declare -A liberty=(
    [slow]=$liberty_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
    [fast]=$liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
)

fail() {
    echo "decimator_flow: $*" >&2
    exit 1
}

# Log tail on a failed step
run_logged() {
    local log=$1
    shift
    if ! "$@" > "$log" 2>&1; then
        tail -n 40 "$log" >&2
        fail "step failed, log in $log"
    fi
}

# Value of the last 'NAME = NUMBER' line in a file
read_figure() {
    local name=$1 file=$2 value
    [[ -f $file ]] || fail "missing $file"
    value=$(sed -n -E "s/^$name = (-?[0-9]+(\.[0-9]+)?)\$/\1/p" "$file" | tail -n 1)
    [[ -n $value ]] || fail "no $name in $file"
    echo "$value"
}

# Worst slack of the flow's last timing report, after global routing
flow_metric() {
    local value
    value=$(sed -n -E "s/.*\"globalroute__timing__$1__ws\": *(-?[0-9.]+(e[-+]?[0-9]+)?).*/\1/p" \
        "$logs/5_1_grt.json")
    [[ -n $value ]] || fail "no $1 slack in $logs/5_1_grt.json"
    echo "$value"
}

# Smaller of two decimal numbers
minimum() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 <= b + 0) ? a : b }'
}

# ---------------------------------------------------------------------------
# Tools and inputs
# ---------------------------------------------------------------------------
for tool in make yosys openroad awk sed; do
    command -v "$tool" > /dev/null || fail "missing tool $tool"
done
for file in "$flow_home/Makefile" "${liberty[@]}" "$root/rtl/figlin_sinc3.sv"; do
    [[ -f $file ]] || fail "missing $file"
done

# A parent make passes its flags and command-line variables down through
# MAKEFLAGS, and the flow must not see them.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work/timing"

# ---------------------------------------------------------------------------
# Synthesis through detailed routing
# ---------------------------------------------------------------------------
echo "decimator_flow: synthesis to detailed routing in $work" >&2
run_logged "$work/flow.log" make -C "$work" -f "$flow_home/Makefile" \
    FLOW_HOME="$flow_home" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" NUM_CORES=$cores route

results=$work/results/sky130hd/figlin_sinc3/base
reports=$work/reports/sky130hd/figlin_sinc3/base
logs=$work/logs/sky130hd/figlin_sinc3/base
[[ -f $results/5_route.odb ]] || fail "no routed database in $results"

# ---------------------------------------------------------------------------
# Timing at each corner
# ---------------------------------------------------------------------------
for corner in slow fast; do
    echo "decimator_flow: timing at the $corner corner" >&2
    (
        cd "$work/timing"
        export FIGLIN_CORNER=$corner FIGLIN_LIB=${liberty[$corner]} \
            FIGLIN_ODB=$results/5_route.odb FIGLIN_SDC=$flow_dir/constraint.sdc \
            FIGLIN_RCX=$flow_home/platforms/sky130hd/rcx_patterns.rules \
            FIGLIN_OUT=$work/timing
        run_logged "$work/timing/$corner.log" \
            openroad -exit -no_init -no_splash -threads $cores "$flow_dir/timing.tcl"
    )
done

setup_slow=$(read_figure setup_slack_ns "$work/timing/timing_slow.txt")
hold_slow=$(read_figure hold_slack_ns "$work/timing/timing_slow.txt")
setup_fast=$(read_figure setup_slack_ns "$work/timing/timing_fast.txt")
hold_fast=$(read_figure hold_slack_ns "$work/timing/timing_fast.txt")
cells=$(read_figure cell_count "$work/timing/timing_slow.txt")
core_area=$(read_figure core_area_um2 "$work/timing/timing_slow.txt")

# ---------------------------------------------------------------------------
# Router violations
# ---------------------------------------------------------------------------
# The report lists each violation and is left empty when none remains. The
# router's last count in its log must agree with it.
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "missing $drc_report"
violations=$(grep -c "^violation type:" "$drc_report" || true)
logged=$(sed -n -E 's/.*DRT-0199\] +Number of violations = ([0-9]+)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ -n $logged ]] || fail "no violation count in $logs/5_2_route.log"
[[ $logged == "$violations" ]] || fail "$drc_report lists $violations violations, the router's log $logged"

# ---------------------------------------------------------------------------
# Flow's own last timing
# ---------------------------------------------------------------------------
flow_setup=$(flow_metric setup)
flow_hold=$(flow_metric hold)

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
echo "setup_slack_ns = $(minimum "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(minimum "$hold_slow" "$hold_fast")"
echo "route_violations = $violations"
echo "cell_count = $cells"
echo "core_area_um2 = $core_area"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "flow_setup_slack_ns = $flow_setup"
echo "flow_hold_slack_ns = $flow_hold"
