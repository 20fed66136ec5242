#!/usr/bin/env bash
# =============================================================================
# model.sh  Block simulations and the LNA model at one corner
# =============================================================================
# The whole circuit runs on the extracted core from $SIGNOFF_NETLIST. The
# extracted netlist names no devices, so Q1, the bias cell and the
# attenuator are simulated from their schematic block files, which this
# script includes itself. Q1 is taken as its four npn13G2 lines alone,
# without Cbe, because the model adds Cbe as its own element.

set -euo pipefail
root=$PWD
run=$SIGNOFF_DIR
circuit=$root/circuit
benches=$root/benches
routes=$root/build/gds/lna_core_routes.toml

fail() {
  echo "model: $*" >&2
  exit 1
}

# -----------------------------------------------------------------------------
# Routes
# -----------------------------------------------------------------------------
# The netlist carries the drawn routes' resistance, so the model must read
# the same file. Check it before any simulation; a route left out would
# otherwise pass as zero resistance. A run on the schematic core
# (--schematic --at schematic=1) has no routes, so the model takes every
# route at 0.1 mOhm, and it adds the wire loads that the schematic benches
# carry.

loads=()
if awk -v schematic="${SIGNOFF_SCHEMATIC:-0}" 'BEGIN { exit !(schematic == 1) }'; then
  routes=$run/no_routes.toml
  python3 -m model.routes --none > "$routes"
  loads=(--loads "$benches/wire_loads.inc")
fi
python3 -m model.routes "$routes" --temp "$SIGNOFF_TEMP" > "$run/routes.txt"

# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

source "$benches/spiceinit.sh"
spiceinit "$run"
echo "set numdgt=10" >> "$run/.spiceinit"

# A block line copied from the circuit must have its ground mapped to node 0,
# since a bare vss in a deck is a floating node of its own.
grounded() {
  if grep -qwE 'vss|vss_rf|gnd' "$1"; then
    fail "$1 holds a ground that is not mapped to node 0"
  fi
}

simulate() {
  local deck=$1
  ( cd "$run" && ngspice -b "$deck.cir" > "$deck.log" 2>&1 ) \
    || fail "ngspice failed on $deck, see $run/$deck.log"
  if grep -qiE '^(error|.*fatal)|simulation\(s\) aborted|no convergence' "$run/$deck.log"; then
    fail "ngspice reported an error on $deck, see $run/$deck.log"
  fi
}

# -----------------------------------------------------------------------------
# Whole circuit
# -----------------------------------------------------------------------------
# Top level of lna.sp with the core, coils and decoder from the netlist.
# Operating point and high-gain S-parameters, then a DC current injected
# into Q1's base for the bias network's source resistance. The noise deck
# is benches/noise.sp on the same top level.

sed -e '/^\.include/d' "$circuit/lna.sp" > "$run/lna_top.sp"

cat > "$run/circuit.cir" <<DECK
LNA model bench, whole circuit on the extracted core
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $run/lna_top.sp
.include $benches/supply.inc
.include $benches/mode_hg.inc

v1    rfin   0   dc 0 ac 1 portnum 1 z0 50
v2    rfout  0   dc 0 ac 0 portnum 2 z0 50
xdut rfin rfout hg en iref vcc 0 0 lna
iinj  0      xdut.base  dc 0

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

op
let vbe   = v(xdut.base) - v(xdut.emit)
let vce   = v(xdut.coll) - v(xdut.emit)
let vcb   = v(xdut.coll) - v(xdut.base)
let ic1   = i(l.xdut.xlc.l1)
let ib1   = i(l.xdut.xlchk.l1)
let ie1   = i(l.xdut.xle.l1)
let vchk  = v(xdut.chk)
let vnodeb = v(iref)
let vhgon = v(xdut.hg_on)
let vlgon = v(xdut.lg_on)
let vfeed = v(vcc) - v(xdut.coll)
print vbe vce vcb ic1 ib1 ie1 vchk vnodeb vhgon vlgon vfeed > op.txt

sp lin 7 2.11g 2.17g
wrdata hg.txt s_1_1 s_2_1 s_1_2 s_2_2

dc iinj -1u 1u 0.5u
wrdata inject.txt i(l.xdut.xlc.l1) i(l.xdut.xlchk.l1) v(xdut.base)
.endc

.end
DECK
simulate circuit

{
  echo "LNA model bench, noise on the extracted core"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  sed -e 1d \
      -e "s#^\.include \.\./circuit/lna\.sp#.include $run/lna_top.sp#" \
      -e "s#^\.include \([a-z_]*\.inc\)#.include $benches/\1#" \
      "$benches/noise.sp"
} > "$run/noise.cir"
simulate noise

read -r ib1 ic1 vchk vhgon vlgon < <(python3 -m model.spice op "$run/op.txt" ib1 ic1 vchk vhgon vlgon) \
  || fail "no operating point in $run/op.txt"

# -----------------------------------------------------------------------------
# Q1 alone
# -----------------------------------------------------------------------------
# The four npn13G2 lines of gain_stage.sp at Q1's own Vbe and Vce in the
# whole circuit, emitter and substrate grounded. Q1's own voltages are the
# pins' less the DC drops across the base, emitter and collector routes. A
# second run 2 mV higher gives the part of Cpi that follows the collector
# current. The .sp ports carry their own 50 Ohm at DC too, so their DC
# levels add the drop of the whole circuit's base and collector currents.

q1_bias=$(python3 -m model.routes "$routes" --temp "$SIGNOFF_TEMP" --op "$run/op.txt")
read -r vbe_q1 vce_q1 <<< "$q1_bias"
read -r vport1 vport2 vstep < <(python3 -c "print($vbe_q1 + 50 * $ib1, $vce_q1 + 50 * $ic1, $vbe_q1 + 50 * $ib1 + 2e-3)")

{
  echo ".subckt q1 base emit coll vss"
  grep -E '^xq1[a-z]* .*npn13G2' "$circuit/gain_stage.sp"
  echo ".ends q1"
} > "$run/q1.sp"
[ "$(grep -c npn13G2 "$run/q1.sp")" -eq 4 ] || fail "gain_stage.sp does not hold four npn13G2 lines"

# The kit's npn13G2 holds the VBIC instance Qnpn13G2 and its temperature
# node t. The first of Q1's devices gives the inner junction voltages.
first=$(awk '$1 ~ /^xq1/ { print tolower($1); exit }' "$run/q1.sp")

cat > "$run/q1.cir" <<DECK
LNA model bench, Q1 without Cbe
.include $SIGNOFF_HEADER
.include $run/q1.sp

v1    base   0   dc $vport1 ac 1 portnum 1 z0 50
v2    coll   0   dc $vport2 ac 0 portnum 2 z0 50
xq1 base 0 coll 0 q1

.control
set wr_singlescale
set wr_vecnames

op
let ic = -i(v2)
let ib = -i(v1)
let vbe = v(base)
let vce = v(coll)
let vbei = @q.xq1.$first.qnpn13g2[vbe]
let vbci = @q.xq1.$first.qnpn13g2[vbc]
let vci = v(q.xq1.$first.qnpn13g2#collci)
let rise = v(xq1.$first.t)
print ic ib vbe vce vbei vbci vci rise > q1_op.txt
sp dec 10 200meg 10g
wrdata q1.txt s_1_1 s_2_1 s_1_2 s_2_2

alter v1 dc = $vstep
op
let ic = -i(v2)
let ib = -i(v1)
let vbe = v(base)
let vce = v(coll)
print ic ib vbe vce > q1_step_op.txt
sp dec 10 200meg 10g
wrdata q1_step.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc

.end
DECK
simulate q1

# Q1's own noise between noiseless 50 Ohm terminations, at the same bias
cat > "$run/q1_noise.cir" <<DECK
LNA model bench, noise of Q1 without Cbe
.include $SIGNOFF_HEADER
.include $run/q1.sp

vb    source 0      dc $vport1 ac 1
rs    source base   50 noisy=0
vc    supply 0      dc $vport2
rl    supply coll   50 noisy=0
xq1 base 0 coll 0 q1

.control
set wr_singlescale
set wr_vecnames
noise v(coll) vb lin 7 2.11g 2.17g
setplot noise1
wrdata q1_noise.txt inoise_spectrum
.endc

.end
DECK
simulate q1_noise

# -----------------------------------------------------------------------------
# Bias cell
# -----------------------------------------------------------------------------
# bias.sp as drawn, Iref from the benches' supply, chk held at the whole
# circuit's voltage with an AC drive for the impedance seen from Lchk.

cat > "$run/bias.cir" <<DECK
LNA model bench, bias cell seen from chk
.include $SIGNOFF_HEADER
.include $circuit/bias.sp
.include $benches/supply.inc

vchk  chk    0   dc $vchk ac 1
xbias iref chk 0 0 0 bias

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
ac dec 10 1meg 10g
wrdata bias.txt i(vchk)
.endc

.end
DECK
simulate bias

# -----------------------------------------------------------------------------
# Passives
# -----------------------------------------------------------------------------
# Each coil instance of lna.sp with the netlist's coil, and the MIMs and the
# collector feed of the core's schematic, one port each, other end grounded.

{
  awk '$1 == ".subckt" && $2 == "lna" { for (i = 3; i <= NF; i++) if ($i ~ /=/) print ".param", $i }' "$circuit/lna.sp"
  awk '$4 == "coil" { print "v" $1, "p" $1, "0 dc 0 ac 1"; print $1, "p" $1, "0 coil", $5 }' "$circuit/lna.sp"
  for name in xcin xcout; do
    awk -v name=$name '$1 == name { print "v" $1, "p" $1, "0 dc 0 ac 1"; $2 = "p" $1; $3 = "0"; print }' "$circuit/lna_core.sp"
  done
  awk '$1 == "xcbe" { print "v" $1, "p" $1, "0 dc 0 ac 1"; $2 = "p" $1; $3 = "0"; print }' "$circuit/gain_stage.sp"
  echo "vfeed pfeed 0 dc 0 ac 1"
  awk '$1 ~ /^x(rc|cfeed)/ { for (i = 2; i <= 4; i++) { if ($i == "cfeed") $i = "pfeed"; else if ($i ~ /^(vcc|vss)$/) $i = "0" } print }' "$circuit/lna_core.sp"
} > "$run/passives.sp"

for name in xlb xle xlc xlchk xcin xcout xcbe; do
  grep -q "^v$name " "$run/passives.sp" || fail "no $name found for the passives deck"
done
[ "$(grep -cE '^x(rc|cfeed)' "$run/passives.sp")" -ge 2 ] || fail "no collector feed found in lna_core.sp"
grounded "$run/passives.sp"

cat > "$run/passives.cir" <<DECK
LNA model bench, coils, MIMs and collector feed
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $run/passives.sp

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
wrdata passives_low.txt i(vxlb) i(vxle) i(vxlc) i(vxlchk) i(vxcin) i(vxcout) i(vxcbe) i(vfeed)
ac lin 1 2.14g 2.14g
wrdata passives.txt i(vxlb) i(vxle) i(vxlc) i(vxlchk) i(vxcin) i(vxcout) i(vxcbe) i(vfeed)
.endc

.end
DECK
simulate passives

# -----------------------------------------------------------------------------
# Attenuator
# -----------------------------------------------------------------------------
# attenuator.sp with the gate levels of the whole circuit, and the core's
# 10 kOhm rfin return and 2 kOhm rfout shunt. Ports: rfin, lna_in, lna_out,
# rfout.

awk '$1 == "xrin" || $1 == "xrout" { for (i = 2; i <= 4; i++) if ($i == "vss") $i = "0"; print }' \
  "$circuit/lna_core.sp" > "$run/returns.sp"
[ "$(wc -l < "$run/returns.sp")" -eq 2 ] || fail "no rfin return and rfout shunt found in lna_core.sp"
grounded "$run/returns.sp"

cat > "$run/attenuator.cir" <<DECK
LNA model bench, path switches in high gain
.include $SIGNOFF_HEADER
.include $circuit/attenuator.sp
.include $run/returns.sp

v1    rfin    0   dc 0 ac 1 portnum 1 z0 50
v2    lna_in  0   dc 0 ac 0 portnum 2 z0 50
v3    lna_out 0   dc 0 ac 0 portnum 3 z0 50
v4    rfout   0   dc 0 ac 0 portnum 4 z0 50
vhgon hg_on   0   dc $vhgon
vlgon lg_on   0   dc $vlgon
xatt rfin rfout lna_in lna_out hg_on lg_on 0 attenuator

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
sp lin 1 2.14g 2.14g
wrdata attenuator.txt s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
.endc

.end
DECK
simulate attenuator

# -----------------------------------------------------------------------------
# Parameters and model
# -----------------------------------------------------------------------------

python3 -m model.fit "$run" --temp "$SIGNOFF_TEMP" --routes "$routes" "${loads[@]}" \
  --out "$run/params.toml"
python3 -m model "$run/params.toml" --sparam "$run/hg.txt" --noise "$run/noise.txt"
