LNA S-parameter bench in the package
* ============================================================================
* package.sp  S-parameters of the packaged IP in both modes, 0.1 to 20 GHz
* ============================================================================
* The ports sit on the board side of the bond wires. benches/package.sh
* runs this deck on the extracted core and sets lreturn, the drawn vss
* return's estimated inductance, from the routes that make layout wrote;
* it is added to the vss bond, as the die's own part of the ground path.

.include ../circuit/lna.sp
.include supply.inc
.include mode_hg.inc
.include package.inc

.param lreturn = 0
.param lvss    = 0.5n
.param lvss_rf = 0.3n
.param lshared = 0
* Le from emit to the ground plane; the core's coil is Le less vss_rf's bond
.param le_total = 0.6n

v1    rfin   0   dc 0 ac 1 portnum 1 z0 50
v2    rfout  0   dc 0 ac 0 portnum 2 z0 50

xpkg rfin rfout vcc 0 rfin_die rfout_die vcc_die vss vss_rf package
+ lvss={lvss+lreturn} lvss_rf={lvss_rf} lshared={lshared}
xdut rfin_die rfout_die hg en iref vcc_die vss vss_rf lna le={le_total-lvss_rf}

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* 10 MHz grid holds 2.11, 2.14, 2.17, 10 and 20 GHz exactly
sp lin 1991 0.1g 20g
wrdata hg.txt s_1_1 s_2_1 s_1_2 s_2_2

alter vhg dc=0
sp lin 1991 0.1g 20g
wrdata lg.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc

.end
