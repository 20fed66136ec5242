#!/usr/bin/env bash
# =============================================================================
# ip3_schematic.sh  IIP3 bench on the schematic core
# =============================================================================
# The sign-off netlist of lna_core is the extracted one, while the IIP3 row is
# judged on the schematic, so benches/ip3.sp runs through schematic.sh.
# Another two-tone deck can be given as the first argument.

set -euo pipefail
deck=${1:-benches/ip3.sp}

source benches/schematic.sh
schematic_run "$deck" ip3
python3 -m measure.spectrum ip3 --f1 2.135e9 --f2 2.145e9 --window 200e-9 "$SIGNOFF_DIR/ip3.txt"
