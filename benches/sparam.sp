LNA S-parameter bench
* ============================================================================
* sparam.sp  S-parameters in both modes, 0.1 to 10 GHz
* ============================================================================

.include ../circuit/lna.sp
.include supply.inc
.include mode_hg.inc

* 50 Ω ports
v1    rfin   0   dc 0 ac 1 portnum 1 z0 50
v2    rfout  0   dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout hg en iref vcc 0 0 lna

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* 10 MHz grid holds 2.11, 2.14 and 2.17 GHz exactly
sp lin 991 0.1g 10g
wrdata hg.txt s_1_1 s_2_1 s_1_2 s_2_2

alter vhg dc=0
sp lin 991 0.1g 10g
wrdata lg.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc

.end
