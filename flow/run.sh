#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
run=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
results=$run/results/sky130hd/sequencer/base
logs=$run/logs/sky130hd/sequencer/base

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

# FRESH RUN FOLDER
# The tools get their own HOME and TMPDIR so that no user settings or cached Liberty from an earlier run are read.
rm -rf "$run"
mkdir -p "$run/home" "$run/tmp"
export HOME=$run/home TMPDIR=$run/tmp

# STOCK FLOW
# The flow's lvs target fails as installed on this machine, so the run ends with the final report and has no LVS.
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" FLOW_VARIANT=base NUM_CORES=2 \
        finish >"$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log" >&2
    fail "the flow stopped with an error, see build/flow/flow.log"
fi

# FIGURES
metric() {
    local file=$1 key=$2 value
    [[ -s $file ]] || fail "$file is missing or empty"
    value=$(sed -nE "s/^[[:space:]]*\"$key\":[[:space:]]*(-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?),?[[:space:]]*$/\1/p" "$file")
    [[ -n $value && $value != *$'\n'* ]] || fail "no single number for $key in $file"
    # Unconstrained designs report slacks of about 1e30.
    awk -v number="$value" 'BEGIN { exit !(number > -1e6 && number < 1e6) }' \
        || fail "$key in $file is $value, so no path was timed"
    echo "$value"
}

setup=$(metric "$logs/6_report.json" finish__timing__setup__ws)
hold=$(metric "$logs/6_report.json" finish__timing__hold__ws)

[[ -s $results/6_final.odb ]] || fail "the flow left no 6_final.odb"
[[ -s $logs/5_2_route.log ]] || fail "$logs/5_2_route.log is missing or empty"
count=$(grep -F 'Number of violations' "$logs/5_2_route.log" | tail -n 1) || true
[[ $count =~ ^\[INFO\ DRT-0199\]\ +Number\ of\ violations\ =\ ([0-9]+)\.$ ]] \
    || fail "no final violation count in $logs/5_2_route.log"
violations=${BASH_REMATCH[1]}

echo "worst_setup_slack_ns = $setup"
echo "worst_hold_slack_ns = $hold"
echo "route_violations = $violations"
