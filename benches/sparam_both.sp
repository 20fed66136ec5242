LNA S-parameter bench with both paths on
* ============================================================================
* sparam_both.sp  S-parameters while both paths conduct, Q1 biased
* ============================================================================
* At a change from high to low gain the pi switches turn on within about
* 2 ns, while Msi and Mso take about 7 ns to turn off and Q1 is still
* biased. The mode pins are held in high gain and sources on hg_on and
* lg_on force the switch gates through that change, state by state. The
* decoder's output buffers are overdriven, which the ideal sources absorb.

.include ../circuit/lna.sp
.include supply.inc
.include mode_hg.inc

v1    rfin   0   dc 0 ac 1 portnum 1 z0 50
v2    rfout  0   dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout hg en iref vcc 0 0 lna

vhgon xdut.hg_on 0 {vdd}
vlgon xdut.lg_on 0 {vdd}
.csparam supply = {vdd}

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* pi gates rising, amplifier path on
alter vlgon dc = 0.45
sp lin 991 0.1g 10g
wrdata both_1.txt s_1_1 s_2_1 s_1_2 s_2_2
alter vlgon dc = 0.6
sp lin 991 0.1g 10g
wrdata both_2.txt s_1_1 s_2_1 s_1_2 s_2_2

* pi on, Msi and Mso gates falling
alter vlgon dc = $&supply
sp lin 991 0.1g 10g
wrdata both_3.txt s_1_1 s_2_1 s_1_2 s_2_2
alter vhgon dc = 0.9
sp lin 991 0.1g 10g
wrdata both_4.txt s_1_1 s_2_1 s_1_2 s_2_2
alter vhgon dc = 0.7
sp lin 991 0.1g 10g
wrdata both_5.txt s_1_1 s_2_1 s_1_2 s_2_2
alter vhgon dc = 0.55
sp lin 991 0.1g 10g
wrdata both_6.txt s_1_1 s_2_1 s_1_2 s_2_2
alter vhgon dc = 0.45
sp lin 991 0.1g 10g
wrdata both_7.txt s_1_1 s_2_1 s_1_2 s_2_2
alter vhgon dc = 0.35
sp lin 991 0.1g 10g
wrdata both_8.txt s_1_1 s_2_1 s_1_2 s_2_2
alter vhgon dc = 0.25
sp lin 991 0.1g 10g
wrdata both_9.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc

.end
