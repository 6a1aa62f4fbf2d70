#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=${SIGNOFF_DIR:-$root/build}/seq_flow
log=$work/flow.log

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

# FRESH RUN
# make only follows file dates, so a changed config.mk would otherwise reuse stale results.
rm -rf "$work"
mkdir -p "$work"

# PLACE AND ROUTE
if ! make -C "$work" -f "$flow_home/Makefile" \
  FLOW_HOME="$flow_home" WORK_HOME="$work" DESIGN_CONFIG="$root/flow/config.mk" \
  NUM_CORES=2 >"$log" 2>&1; then
  tail -n 40 "$log" >&2
  fail "the flow failed, see $log"
fi

logs=$work/logs/ihp-sg13g2/tafbridge_seq/base
results=$work/results/ihp-sg13g2/tafbridge_seq/base

# FINAL REPORT SETUP
# The final report reads the SDC that the flow wrote after routing, so the derate must have survived.
final_sdc=$results/6_1_fill.sdc
[[ -f $final_sdc ]] || fail "no $final_sdc"
grep -Eq 'set_timing_derate .*-early.* 0\.95' "$final_sdc" || fail "early derate lost in $final_sdc"
grep -Eq 'set_timing_derate .*-late.* 1\.05' "$final_sdc" || fail "late derate lost in $final_sdc"
for corner in slow fast; do
  grep -q "read_liberty -corner $corner " "$logs/6_report.log" ||
    fail "the final report did not load the $corner corner"
done

# FIGURES
# The slacks are the final report's worst over both corners, after routing and RCX extraction
# (6_report.json), and the violations are the detailed router's count (5_2_route.json).
python3 - "$logs/6_report.json" "$logs/5_2_route.json" <<'EOF'
import json
import math
import sys

final_path, route_path = sys.argv[1:]


def metric(path, key):
    try:
        with open(path) as handle:
            value = json.load(handle)[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"seq_flow: no {key} in {path} ({error})")
    # OpenSTA gives an unconstrained design a slack of about 1e30.
    if not isinstance(value, (int, float)) or isinstance(value, bool) \
            or not math.isfinite(value) or abs(value) > 1e6:
        sys.exit(f"seq_flow: {key} in {path} is not a usable number: {value!r}")
    return value


setup = metric(final_path, "finish__timing__setup__ws")
hold = metric(final_path, "finish__timing__hold__ws")
violations = metric(route_path, "detailedroute__route__drc_errors")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {int(violations)}")
EOF
