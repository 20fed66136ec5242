# =============================================================================
# schematic.sh  Run a deck on the schematic core
# =============================================================================
# Sourced by the command benches that judge the schematic transistors. The
# deck's top level gets the hand-written core and coils, the corner's models
# from $SIGNOFF_HEADER and the decoder from $SIGNOFF_NETLIST, as in every
# other bench.

source "$(dirname "${BASH_SOURCE[0]}")/spiceinit.sh"

# peak_emf DBM: peak EMF of a 50 Ω source with this available power,
# V = sqrt(8 Rs P)
peak_emf() {
  python3 -c "import math; print(f'{math.sqrt(8 * 50 * 1e-3 * 10 ** ($1 / 10)):.6g}')"
}

# schematic_run DECK NAME: writes $SIGNOFF_DIR/NAME.cir and runs it there
schematic_run() {
  local deck=$1 name=$2
  local root=$PWD run=$SIGNOFF_DIR

  sed -e '/lna_ctrl\.sp/d' -e "s#^\.include \(.*\.sp\)#.include $root/circuit/\1#" \
      circuit/lna.sp > "$run/lna_schematic.sp"

  {
    echo "LNA bench on the schematic core"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e 1d \
        -e "s#^\.include \.\./circuit/lna\.sp#.include $run/lna_schematic.sp#" \
        -e "s#^\.include \([a-z_]*\.inc\)#.include $root/benches/\1#" \
        "$deck"
  } > "$run/$name.cir"

  spiceinit "$run"
  if ! (cd "$run" && ngspice -b "$name.cir" > "$name.log" 2>&1); then
    echo "$name: ngspice failed, see $run/$name.log" >&2
    return 1
  fi
  if grep -qiE '^(error|.*fatal)' "$run/$name.log"; then
    echo "$name: ngspice reported an error, see $run/$name.log" >&2
    return 1
  fi
}
