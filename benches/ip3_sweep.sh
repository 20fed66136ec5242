#!/usr/bin/env bash
# =============================================================================
# ip3_sweep.sh  Two-tone bench at one input power, schematic core
# =============================================================================
# Runs the sign-off ip3 bench unchanged except for the tone amplitude, so the
# -30 dBm point repeats the IIP3 row. The power comes from $SIGNOFF_PIN
# (signoff sim --at pin=...), in dBm available from 50 Ω for each tone.

set -euo pipefail
run=$SIGNOFF_DIR
pin=${SIGNOFF_PIN:?set the tone power with --at pin=DBM}

# peak EMF of each tone
source benches/schematic.sh
amplitude=$(peak_emf "$pin")

# the sign-off deck with the new amplitude
deck=$run/ip3_pin.sp
sed -e "s/sin(0 20m /sin(0 $amplitude /" benches/ip3.sp > "$deck"
if [ "$(grep -c "sin(0 $amplitude " "$deck")" -ne 2 ]; then
  echo "ip3_sweep: the two tone sources of benches/ip3.sp were not found" >&2
  exit 1
fi

bash benches/ip3_schematic.sh "$deck"
