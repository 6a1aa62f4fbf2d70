#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=${SIGNOFF_DIR:-$root/build}/seq_flow
log=$work/flow.log
export SEQ_NETLIST=${SEQ_NETLIST:-$root/build/seq/tafbridge_seq_gl.v}

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

# NETLIST
# The flow routes the netlist that the transistor benches simulate, which make seq writes.
[[ -s $SEQ_NETLIST ]] || fail "no netlist $SEQ_NETLIST; run make seq first"
SEQ_NETLIST=$(cd "$(dirname "$SEQ_NETLIST")" && pwd)/$(basename "$SEQ_NETLIST")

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
grep -q "source $root/flow/clear_arcs.tcl" "$logs/6_report.log" ||
  fail "the final report did not time the clear arcs"

# EQUIVALENCE
# The routed netlist against the one the benches simulate, with the kit's Liberty functions as cell
# models. Fill, decap and antenna cells carry no logic and are deleted first. eqy pairs the two by
# net and instance names and proves each partition (an output, a state bit or a shared net) by
# induction. An undecided partition counts as unproven, and a crash leaves no figure.
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
routed=$results/6_final.v
[[ -s $routed ]] || fail "no $routed"
cat >"$work/equivalence.eqy" <<END
[gold]
read_liberty -ignore_miss_func $liberty
read_verilog $SEQ_NETLIST
prep -top tafbridge_seq -flatten
check -assert

[gate]
read_liberty -ignore_miss_func $liberty
read_verilog $routed
delete tafbridge_seq/t:sg13g2_fill_* tafbridge_seq/t:sg13g2_decap_* tafbridge_seq/t:sg13g2_antennanp
prep -top tafbridge_seq -flatten
check -assert

[strategy sat]
use sat
depth 10
END
status=0
(cd "$work" && eqy -f -j 2 equivalence.eqy >equivalence.log 2>&1) || status=$?
failed=$(sed -n 's/.*Failed to prove equivalence for \([0-9]*\)\/[0-9]* partitions.*/\1/p' "$work/equivalence.log")
if ((status == 0)) && grep -q 'Successfully proved designs equivalent' "$work/equivalence.log"; then
  unproven=0
elif ((status != 0)) && [[ $failed =~ ^[1-9][0-9]*$ ]]; then
  unproven=$failed
  echo "seq_flow: $unproven partitions not proven equal, see $work/equivalence.log" >&2
else
  tail -n 20 "$work/equivalence.log" >&2
  fail "eqy did not finish (exit $status), see $work/equivalence.log"
fi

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
echo "unproven = $unproven"
