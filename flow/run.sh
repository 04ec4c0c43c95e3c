#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh  stock OpenROAD flow of ashslope_ctrl
# ------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# Work folder and threads
# Under sign-off the thread count is fixed so that CPU time stays bounded; by hand the flow takes every core.
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=$(realpath -m "$SIGNOFF_DIR")/work
    cores=2
else
    work=$root/build/flow
    cores=$(nproc)
fi
rm -rf "$work"
mkdir -p "$work"
log=$work/flow.log

fail() {
    echo "flow: $1" >&2
    exit 1
}

# Flow
# Yosys's abc can hang where TMPDIR is long and TERM is unset or dumb.
export TMPDIR=/tmp
/usr/bin/time -f 'wall %e s, cpu %U s user %S s system' -o "$work/time.log" \
    make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    > "$log" 2>&1 || fail "make failed, see $log"

# Figures
logs=$work/logs/ihp-sg13g2/ashslope_ctrl/base
metrics=$logs/6_report.json
route_log=$logs/5_2_route.log
[[ -f "$metrics" ]] || fail "no $metrics"
[[ -f "$route_log" ]] || fail "no $route_log"

metric() {
    python3 -c 'import json, sys; print(json.load(open(sys.argv[1])).get(sys.argv[2], ""))' "$metrics" "$1"
}

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
setup=$(metric finish__timing__setup__ws) || fail "unreadable $metrics"
hold=$(metric finish__timing__hold__ws) || fail "unreadable $metrics"
violations=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9]\+\)\.$/\1/p' "$route_log" | tail -1)
[[ "$setup" =~ $number ]] || fail "no setup slack in $metrics"
[[ "$hold" =~ $number ]] || fail "no hold slack in $metrics"
[[ "$violations" =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
