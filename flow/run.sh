#!/usr/bin/env bash
# Usage: flow/run.sh   (nctl through ORFS on sky130hd; prints violations and slack at both corners)
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# stock flow, run outside the source tree
started=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" WORK_HOME="$work" \
  finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow/run.sh: ORFS failed" >&2; exit 1; }
echo "flow_seconds = $(( $(date +%s) - started ))"

results="$work/results/sky130hd/nctl/base"
logs="$work/logs/sky130hd/nctl/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -f "$file" ] || { echo "flow/run.sh: missing $file" >&2; exit 1; }
done

# violations after detailed routing, from the flow's own metrics (it reports no unrouted count)
python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
keys = {"drc_violations": "detailedroute__route__drc_errors",
        "antenna_violations": "detailedroute__antenna__violating__nets"}
missing = [key for key in keys.values() if key not in metrics]
if missing:
    sys.exit(f"flow/run.sh: {sys.argv[1]} has no {', '.join(missing)}")
for name, key in keys.items():
    print(f"{name} = {int(metrics[key])}")
print(f"violations = {sum(int(metrics[key]) for key in keys.values())}")
PY

# slack on the routed design, one corner at a time, with the derate of the SDC
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in slow fast; do
  variable="$(echo "$corner" | tr a-z A-Z)_LIB_FILES"
  lib="$lib_dir/$(sed -n "s|^export $variable = \$(LIB_DIR)/||p" "$root/flow/config.mk")"
  [ -f "$lib" ] || { echo "flow/run.sh: no Liberty for $corner ($lib)" >&2; exit 1; }
  RESULTS="$results" CORNER="$corner" SDC="$root/flow/nctl.sdc" LIB="$lib" \
    openroad -exit -no_init "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
    || { tail -n 20 "$work/slack_$corner.log"; echo "flow/run.sh: OpenSTA failed at $corner" >&2; exit 1; }
  grep -E "^slack_${corner}_ns = -?[0-9.]+$" "$work/slack_$corner.log" \
    || { echo "flow/run.sh: no slack at $corner" >&2; exit 1; }
done

# power at tt with the N pins held (budget 10 uA at 1.8 V)
RESULTS="$results" SDC="$root/flow/nctl.sdc" LIB="$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib" \
  openroad -exit -no_init "$root/flow/power.tcl" > "$work/power_tt.log" 2>&1 \
  || { tail -n 20 "$work/power_tt.log"; echo "flow/run.sh: power report failed" >&2; exit 1; }
grep -E "^power_tt_uw = [0-9.]+$" "$work/power_tt.log" || { echo "flow/run.sh: no power figure" >&2; exit 1; }
