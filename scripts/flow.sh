#!/usr/bin/env bash
# ==============================================================================
# flow.sh  stock ORFS flow and routed slack of burca_logic
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
export PDK_ROOT

work=$root/build/flow
base=sky130hd/burca_logic/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" FLOW_VARIANT=base)

# The sign-off tool reads every name=value that this script prints as a figure,
# so tool output goes to logs and errors are shown without equals signs.
failed() {
    grep -h -E "ERROR|Error" "$2" 2>/dev/null | tail -n 5 | tr '=' ':' >&2 || true
    echo "flow.sh: $1 failed, see ${2#"$root"/}" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

# Make runs in the work folder, so nothing that ORFS writes lands in the tree.
(cd "$work" && "${orfs[@]}" finish) > "$work/flow.log" 2>&1 \
    || failed "the ORFS flow" "$work/flow.log"

# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------

# 'make run' pipes through tee and hides the exit status, so the summary's
# closing line is what shows that the timing run finished.
(cd "$work" && "${orfs[@]}" run RUN_SCRIPT="$root/scripts/flow_sta.tcl" \
    RUN_LOG_NAME_STEM=7_slack) > "$work/sta.log" 2>&1 \
    || failed "the timing run" "$work/sta.log"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
python3 -m burca.flow_report \
    --route-log "$work/logs/$base/5_2_route.log" \
    --drc       "$work/reports/$base/5_route_drc.rpt" \
    --slack     "$work/reports/$base/burca_slack.rpt"
