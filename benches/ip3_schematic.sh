#!/usr/bin/env bash
# =============================================================================
# ip3_schematic.sh  IIP3 bench on the schematic core
# =============================================================================
# Runs benches/ip3.sp on the hand-written core and coils with the corner's
# models from $SIGNOFF_HEADER, because the sign-off netlist of lna_core is
# the extracted one while the IIP3 row is judged on the schematic. The mode
# decoder comes from $SIGNOFF_NETLIST, as in every other bench. Another
# two-tone deck can be given as the first argument.

set -euo pipefail
root=$PWD
run=$SIGNOFF_DIR
deck=${1:-benches/ip3.sp}

# top level with the schematic core, the decoder from the sign-off netlist
sed -e '/lna_ctrl\.sp/d' -e "s#^\.include \(.*\.sp\)#.include $root/circuit/\1#" \
    circuit/lna.sp > "$run/lna_schematic.sp"

# deck with the corner's header and absolute includes
{
  echo "LNA two-tone IIP3 bench on the schematic core"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  sed -e 1d \
      -e "s#^\.include \.\./circuit/lna\.sp#.include $run/lna_schematic.sp#" \
      -e "s#^\.include \([a-z_]*\.inc\)#.include $root/benches/\1#" \
      "$deck"
} > "$run/ip3.cir"

source "$root/benches/spiceinit.sh"
spiceinit "$run"

cd "$run"
if ! ngspice -b ip3.cir > ngspice.log 2>&1; then
  echo "ip3_schematic: ngspice failed, see $run/ngspice.log" >&2
  exit 1
fi
if grep -qiE '^(error|.*fatal)' ngspice.log; then
  echo "ip3_schematic: ngspice reported an error, see $run/ngspice.log" >&2
  exit 1
fi

cd "$root"
python3 -m measure.spectrum ip3 --f1 2.135e9 --f2 2.145e9 --window 200e-9 "$run/ip3.txt"
