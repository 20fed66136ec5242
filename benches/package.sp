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
.param lshared = 0

v1    rfin   0   dc 0 ac 1 portnum 1 z0 50
v2    rfout  0   dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout hg en iref vcc 0 lna_packaged lvss={lvss+lreturn} lshared={lshared}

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
