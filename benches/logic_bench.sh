#!/usr/bin/env bash
# =============================================================================
# logic_bench.sh  Icarus run of the mode decoder bench
# =============================================================================
set -euo pipefail
run=${SIGNOFF_DIR:-build/logic_bench}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$run"

# compile
# Icarus prints a "sorry" for every edge-sensitive ifnone path of the kit's
# models. Those paths carry no delay, so the lines are kept in the log only.
if ! iverilog -g2012 -o "$run/lna_ctrl_tb.vvp" \
     rtl/lna_ctrl.sv benches/lna_ctrl_tb.sv \
     -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v" > "$run/iverilog.log" 2>&1; then
  grep -v 'sorry: ifnone' "$run/iverilog.log" >&2 || true
  echo "logic_bench: iverilog failed, see $run/iverilog.log" >&2
  exit 1
fi

# simulate
if ! vvp -n "$run/lna_ctrl_tb.vvp" > "$run/vvp.log" 2>&1; then
  cat "$run/vvp.log" >&2
  echo "logic_bench: vvp failed, see $run/vvp.log" >&2
  exit 1
fi

# The bench prints its figures last, so a run cut short has no marker.
if ! grep -q '^logic_bench complete$' "$run/vvp.log"; then
  cat "$run/vvp.log" >&2
  echo "logic_bench: the bench did not reach its end" >&2
  exit 1
fi
grep '^FAIL' "$run/vvp.log" | head -20 >&2 || true
grep -E '^(failures|unknown_outputs) = [0-9]+$' "$run/vvp.log"
