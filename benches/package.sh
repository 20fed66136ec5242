#!/usr/bin/env bash
# =============================================================================
# package.sh  The IP in its package, on the extracted core
# =============================================================================
# Runs benches/package.sp and benches/package_noise.sp, or with the argument
# sweep benches/ground_sweep.sp, on the top level of circuit/lna.sp with the
# extracted core, coils and decoder from $SIGNOFF_NETLIST. The drawn vss
# return's estimated inductance comes from the routes file of make layout
# and is added to the vss bond. In a sweep the inductance shared by vss and
# vss_rf comes from $SIGNOFF_LSHARED in nH (signoff sim --at lshared=NH).

set -euo pipefail
root=$PWD
run=$SIGNOFF_DIR
benches=$root/benches
routes=$root/build/gds/lna_core_routes.toml
what=${1:-package}

fail() {
  echo "package: $*" >&2
  exit 1
}

# vss return's inductance in nH; a missing or non-positive value fails
lreturn=$(python3 - "$routes" <<'PY'
import sys, tomllib
with open(sys.argv[1], "rb") as f:
    route = tomllib.load(f).get("vss_return")
if not route or not route.get("nh", 0) > 0:
    sys.exit(f"{sys.argv[1]}: no positive nh for vss_return")
print(route["nh"])
PY
) || fail "no vss return inductance in $routes (make layout)"

case $what in
  package) decks="package package_noise"; lshared=0 ;;
  sweep)   decks="ground_sweep"; lshared=${SIGNOFF_LSHARED:?set the shared inductance with --at lshared=NH} ;;
  *)       fail "unknown run '$what' (package or sweep)" ;;
esac

source "$root/benches/spiceinit.sh"
spiceinit "$run"

sed -e '/^\.include/d' "$root/circuit/lna.sp" > "$run/lna_top.sp"

for deck in $decks; do
  {
    echo "LNA $deck bench on the extracted core"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e 1d \
        -e "s#^\.include \.\./circuit/lna\.sp#.include $run/lna_top.sp#" \
        -e "s#^\.include \([a-z_]*\.inc\)#.include $benches/\1#" \
        -e "s#^\.param lreturn = 0\$#.param lreturn = ${lreturn}n#" \
        -e "s#^\.param lshared = 0\$#.param lshared = ${lshared}n#" \
        "$benches/$deck.sp"
  } > "$run/$deck.cir"
  if [ "$(grep -cE "^\.param (lreturn = ${lreturn}n|lshared = ${lshared}n)\$" "$run/$deck.cir")" -ne 2 ]; then
    fail "the lreturn and lshared lines of benches/$deck.sp were not found"
  fi
  status=0
  ( cd "$run" && ngspice -b "$deck.cir" > "$deck.log" 2>&1 ) || status=$?
  if [ "$status" -ne 0 ] || grep -qiE '^(error|.*fatal)|simulation\(s\) aborted' "$run/$deck.log"; then
    # a sweep records its failed steps in its table; any other run fails
    [ "$what" = sweep ] || fail "ngspice failed on $deck, see $run/$deck.log"
    echo "package: ngspice reported an error on $deck, see $run/$deck.log" >&2
  fi
done

cd "$root"
case $what in
  package)
    echo "lreturn_nh = $lreturn"
    python3 -m measure.sparam --hg "$run/hg.txt" --lg "$run/lg.txt" --upper
    python3 -m measure.noise "$run/noise.txt"
    ;;
  sweep)
    python3 -m measure.ground --lshared "$lshared" --lreturn "$lreturn" --out "$run/ground.txt" "$run"
    ;;
esac
