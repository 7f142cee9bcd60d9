#!/usr/bin/env bash
# ============================================================================
# run.sh                  sequencer through the stock OpenROAD flow
# ============================================================================
# Usage: flow/run.sh [WORK]. WORK defaults to $SIGNOFF_DIR under signoff and
# to build/flow otherwise.
set -euo pipefail
: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${1:-${SIGNOFF_DIR:-build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
log=$work/flow.log

platform=ihp-sg13g2
design=wakeup_sequencer
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
reports=$work/reports/$platform/$design/base

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# The flow's make targets do not follow config.mk, so every run starts clean.
# A calling make's MAKEFLAGS would carry its variables (CORNER among them)
# into the flow, so they are dropped. The flow's lvs target fails as
# installed and is left out.
for folder in logs objects reports results; do
  rm -rf "${work:?}/$folder/$platform/$design"
done

start=$SECONDS
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$log" 2>&1; then
  tail -n 30 "$log" >&2
  fail "flow failed, see $log"
fi
echo "run.sh: flow took $((SECONDS - start)) s, log in $log" >&2

for file in 6_final.odb 6_final.spef; do
  [[ -s $results/$file ]] || fail "missing $results/$file"
done

# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------
# One corner is loaded at a time. Both read the flow's one extraction, which
# uses the platform's nominal RC.
declare -A libraries=(
  [slow]=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
setup=""
hold=""
for corner in slow fast; do
  timing_log=$work/timing_$corner.log
  if ! SEQUENCER_CORNER=$corner \
       SEQUENCER_RESULTS=$results \
       SEQUENCER_LIBRARY=${libraries[$corner]} \
       SEQUENCER_SDC=$flow_dir/constraint.sdc \
       openroad -no_init -no_splash -exit -threads 1 "$flow_dir/timing.tcl" \
       > "$timing_log" 2>&1; then
    tail -n 20 "$timing_log" >&2
    fail "timing at $corner failed, see $timing_log"
  fi

  corner_setup=$(awk -v key="corner_${corner}_setup_ns" '$1 == key {print $2}' "$timing_log")
  corner_hold=$(awk -v key="corner_${corner}_hold_ns" '$1 == key {print $2}' "$timing_log")
  for value in "$corner_setup" "$corner_hold"; do
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no finite slack at $corner in $timing_log"
  done
  echo "run.sh: $corner corner setup $corner_setup ns, hold $corner_hold ns" >&2

  setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN {print (a < b) ? a : b}')
  hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN {print (a < b) ? a : b}')
done

# ----------------------------------------------------------------------------
# Detailed routing violations
# ----------------------------------------------------------------------------
# The router's metric and its final report must agree.
metrics=$logs/5_2_route.json
drc_report=$reports/5_route_drc.rpt
[[ -s $metrics ]] || fail "missing $metrics"
[[ -f $drc_report ]] || fail "missing $drc_report"
violations=$("${PYTHON_EXE:-python3}" -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$metrics") || fail "no violation count in $metrics"
[[ $violations =~ ^[0-9]+$ ]] || fail "violation count '$violations' in $metrics"
listed=$(grep -c '^violation type' "$drc_report" || true)
[[ $listed == "$violations" ]] || fail "$metrics counts $violations violations, $drc_report lists $listed"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
