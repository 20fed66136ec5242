* ============================================================================
* lna_core.sp  Drawn core: gain stage, bias, attenuator and match
* ============================================================================
* The four coils sit outside: Lb from lb_in to base, Le from emit to vss_rf,
* Lc from cfeed to coll and Lchk from chk to base. vss_rf is Le's ground,
* which node B's bypass and the vcc bypass share.

.include gain_stage.sp
.include bias.sp
.include attenuator.sp

.subckt lna_core rfin rfout lb_in base emit coll cfeed chk iref hg_on lg_on bias_off vcc vss vss_rf

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xgain base emit coll vss gain_stage
xbias iref chk bias_off vss vss_rf bias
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
* 20 pF bypass as three units, within the MIM area limit. The 3 Ω in
* series damps its resonance with the vss bond near 0.85 GHz, so that
* high gain stays stable up to 1.3 nH of vss bond at fast_cold (1.2 nH
* without it). About 9 Ω held 1.5 nH but cost 1.1 dB of S21 at slow_hot.
xcfeed_damp cfeed cfeed_byp vss rsil w=10u l=3u
xcfeeda cfeed_byp vss cap_cmim w=66.4u l=66.4u
xcfeedb cfeed_byp vss cap_cmim w=66.4u l=66.4u
xcfeedc cfeed_byp vss cap_cmim w=66.4u l=66.4u

* vcc bypass to Le's ground. Behind a 1 nH supply bond vcc otherwise floats
* at RF and the ESD diodes to vcc close a loop from rfout and emit to rfin
* (K 0.72 at 4.2 GHz, mu below 0 near 11 GHz, fast_cold). 2.7 pF with
* 5.7 Ω damps the bond's resonance near 3 GHz; 20 pF put it at 1.1 GHz,
* where mu fell to 0.54 with vss bonds of 0.8 nH and more. The top plate
* sits under the vcc ring.
xcdec vcc vcc_byp cap_cmim w=33u l=55u
xrdec vcc_byp vss_rf vss rsil w=8u l=5.2u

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
