* ============================================================================
* lna_core.sp  Drawn core: gain stage, bias, attenuator and match
* ============================================================================
* The four coils sit outside: Lb from lb_in to base, Le from emit to vss_rf,
* Lc from cfeed to coll and Lchk from chk to base.

.include gain_stage.sp
.include bias.sp
.include attenuator.sp

.subckt lna_core rfin rfout lb_in base emit coll cfeed chk iref hg_on lg_on bias_off vcc vss

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xgain base emit coll vss gain_stage
xbias iref chk bias_off vss bias
xatt rfin rfout lna_in lna_out hg_on lg_on vss attenuator

* ----------------------------------------------------------------------------
* Input and output networks
* ----------------------------------------------------------------------------
* Cin blocks the base bias; 5 pF is -j15 Ω, taken up in Lb. Every MIM names
* its top plate first; the bottom plate sits on the lower impedance.
xcin lb_in lna_in cap_cmim w=57.7u l=57.7u

* Cout, 1.2 pF, with Lc forms the high-pass output match to 50 Ω
xcout lna_out coll cap_cmim w=28.3u l=28.3u

* Collector feed, 60 Ω, drops 0.38 V so that Vce peaks near 1.3 V under the
* TX tone at fast_cold. Weak avalanche at a higher Vce feeds Q1's base
* through R1 and walks the bias (5.4 % with 40 Ω, 3.7 % with 60 Ω).
xrc vcc cfeed vss rppd w=10u l=2.0u
* 20 pF bypass as three units, within the MIM area limit
xcfeeda cfeed vss cap_cmim w=66.4u l=66.4u
xcfeedb cfeed vss cap_cmim w=66.4u l=66.4u
xcfeedc cfeed vss cap_cmim w=66.4u l=66.4u

* DC return for rfin, so that Msi keeps its gate drive behind an open duplexer
xrin rfin vss vss rppd w=0.5u l=19.6u

* rfout shunt, 2 kΩ, keeps K above 1 at 0.1 to 0.9 GHz against pin coupling
xrout rfout vss vss rppd w=1u l=7.6u

* ----------------------------------------------------------------------------
* ESD
* ----------------------------------------------------------------------------
* The kit's 2 kV diodes at both RF pins and at emit, whose pin vss_rf reaches
* only Le and Q1. The diodes to vcc need the chip's rail clamp. Pins in the
* models' order, vcc, pad, vss.
xdinp  vcc rfin  vss diodevdd_2kv
xdinn  vcc rfin  vss diodevss_2kv
xdoutp vcc rfout vss diodevdd_2kv
xdoutn vcc rfout vss diodevss_2kv
xdemp  vcc emit  vss diodevdd_2kv
xdemn  vcc emit  vss diodevss_2kv

.ends lna_core
