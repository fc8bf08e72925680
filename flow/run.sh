#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    Throw sequencer through the stock ORFS flow
# ----------------------------------------------------------------------------
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${FLOW_CORES:-2}
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

fail() {
    echo "flow: $*" >&2
    exit 1
}

test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || fail "FLOW_HOME holds no ORFS Makefile"
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# The run starts from nothing, so no stale result can stand in for a step.
rm -rf "$work"
mkdir -p "$work"

# KLayout's deck asks for four threads. Its run-time copy takes one.
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q '^threads(1)' "$work/sky130hd.lydrc" || fail "the DRC deck's thread count was not found"

orfs() {
    (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" "$@") \
        >> "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "make $* failed; see $work/flow.log"; }
}

orfs finish
orfs drc

results=$work/results/sky130hd/throw_sequencer/base
reports=$work/reports/sky130hd/throw_sequencer/base
logs=$work/logs/sky130hd/throw_sequencer/base
for file in "$results/6_final.odb" "$results/6_final.gds" "$reports/5_route_drc.rpt" "$reports/6_drc_count.rpt" \
    "$logs/5_2_route.json"; do
    test -f "$file" || fail "missing $file"
done

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Slow Liberty with maximum RC, fast Liberty with minimum RC, each alone
report() {
    REPORT_LIB=$lib/$2 REPORT_RCX=$rules.$3.calibre REPORT_ODB=$results/6_final.odb \
        REPORT_SDC=$root/flow/constraint.sdc REPORT_OUT=$work/signoff/$1.txt \
        openroad -no_init -threads "$cores" -exit "$root/flow/report.tcl" > "$work/signoff/$1.log" 2>&1 \
        || { tail -20 "$work/signoff/$1.log" >&2; fail "the $1 report failed; see $work/signoff/$1.log"; }
    test -f "$work/signoff/$1.txt" || fail "the $1 report wrote nothing"

    # A port or cell that the SDC names and the design lacks is only a warning.
    if grep -E '^\[(WARNING|ERROR)' "$work/signoff/$1.log" >&2; then
        fail "the $1 report warned; see $work/signoff/$1.log"
    fi
}

mkdir -p "$work/signoff"
report slow sky130_fd_sc_hd__ss_100C_1v60.lib max
report fast sky130_fd_sc_hd__ff_n40C_1v95.lib min

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

number='^-?[0-9]+(\.[0-9]+)?$'
count='^[0-9]+$'

field() {
    local value
    value=$(awk -v key="$2" '$1 == key { print $2 }' "$1")
    [[ $value =~ $3 ]] || fail "no $2 in $1"
    echo "$value"
}

# The router's report and its metrics must agree on the count.
routing=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "5_2_route.json holds no DRC count"
drc=$(head -1 "$reports/6_drc_count.rpt")
[[ $routing =~ $count ]] || fail "5_route_drc.rpt could not be read"
[[ $metric == "$routing" ]] || fail "5_route_drc.rpt lists $routing violations, the route metrics $metric"
[[ $drc =~ $count ]] || fail "6_drc_count.rpt could not be read"
antennas=$(field "$work/signoff/slow.txt" antenna_nets "$count")
unrouted=$(field "$work/signoff/slow.txt" unrouted "$count")

setup_slow=$(field "$work/signoff/slow.txt" setup_ns "$number")
hold_slow=$(field "$work/signoff/slow.txt" hold_ns "$number")
setup_fast=$(field "$work/signoff/fast.txt" setup_ns "$number")
hold_fast=$(field "$work/signoff/fast.txt" hold_ns "$number")

echo "routing $routing, klayout drc $drc, antenna nets $antennas, unrouted $unrouted" > "$work/signoff/violations.txt"

echo "violations = $((routing + drc + antennas + unrouted))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
