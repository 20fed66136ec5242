#!/usr/bin/env bash
# =============================================================================
# run.sh  Stock OpenROAD flow of the mode decoder
# =============================================================================
set -euo pipefail
out=${1:-${SIGNOFF_DIR:?give the output folder}}
root=$PWD

# A previous run in the folder would let make skip steps. The folder itself
# stays, because under signoff it also holds the bench's own log.
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out"/{logs,objects,reports,results} "$out/flow.log" "$out/lna_ctrl.sp"

# Yosys's abc can hang on a long TMPDIR.
export TMPDIR=/tmp

# flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
       WORK_HOME="$out" NUM_CORES=2 > "$out/flow.log" 2>&1; then
  tail -40 "$out/flow.log" >&2
  echo "run.sh: the flow failed, see $out/flow.log" >&2
  exit 1
fi

results=$out/results/ihp-sg13g2/lna_ctrl/base
logs=$out/logs/ihp-sg13g2/lna_ctrl/base

# kept cells
for instance in "sg13g2_dlygate4sd3_1 u_delay" "sg13g2_buf_4 u_drive_hg" \
                "sg13g2_buf_4 u_drive_lg" "sg13g2_buf_2 u_drive_bias"; do
  if ! grep -q "^ *$instance " "$results/6_final.v"; then
    echo "run.sh: $instance is missing from $results/6_final.v" >&2
    exit 1
  fi
done

# transistor netlist
python3 "$root/flow/write_spice.py" "$results/6_final.v" --out "$out/lna_ctrl.sp"

# figures
python3 - "$logs/6_report.json" "$logs/5_2_route.json" <<'PYTHON'
import json
import math
import sys

report = json.load(open(sys.argv[1]))
route = json.load(open(sys.argv[2]))
figures = [
    ("setup_slack_ns",   report, "finish__timing__setup__ws"),
    ("hold_slack_ns",    report, "finish__timing__hold__ws"),
    ("route_violations", route,  "detailedroute__route__drc_errors"),
]
for name, metrics, key in figures:
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"run.sh: {key} is missing or not a number ({value!r})")
    print(f"{name} = {value:g}")
PYTHON
