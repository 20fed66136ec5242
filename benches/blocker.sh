#!/usr/bin/env bash
# =============================================================================
# blocker.sh  In-band IIP3 under a TX tone, schematic core
# =============================================================================
# The TX tone's power and frequency come from $SIGNOFF_TX_DBM and
# $SIGNOFF_TX_GHZ (a row's at, or signoff sim --at tx_dbm=...), in dBm
# available from 50 Ω and GHz.

set -euo pipefail
run=$SIGNOFF_DIR
power=${SIGNOFF_TX_DBM:?set the TX power with tx_dbm}
frequency=${SIGNOFF_TX_GHZ:-1.92}

source benches/schematic.sh
emf=$(peak_emf "$power")

deck=$run/blocker_tx.sp
sed -e "s/^\.param tx_emf = .*/.param tx_emf = $emf/" \
    -e "s/^\.param tx_freq = .*/.param tx_freq = ${frequency}g/" \
    benches/blocker.sp > "$deck"
if [ "$(grep -cE "^\.param tx_(emf = $emf|freq = ${frequency}g)$" "$deck")" -ne 2 ]; then
  echo "blocker: the TX parameters of benches/blocker.sp were not found" >&2
  exit 1
fi

schematic_run "$deck" blocker

python3 -m measure.spectrum ip3 --f1 2.135e9 --f2 2.145e9 --window 200e-9 "$run/tones.txt"
python3 -m measure.waveform hold --quiet 50e-9 100e-9 --tone 500e-9 700e-9 "$run/hold.txt"
