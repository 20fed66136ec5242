LNA start-up bench
* ============================================================================
* startup.sp  Q1 current after a 1 us vcc ramp in high gain
* ============================================================================
* The transceiver keeps its own reference up while it switches the LNA rail
* on, so Iref is the fixed source of supply.inc from t = 0. A series source
* takes supply.inc's vcc from 0 to vdd over 1 us, and en and hg follow the
* ramped rail through 1 kOhm. Q1's current is read in Lc.

.include ../circuit/lna.sp
.include supply.inc

vramp vcc    rail   pwl(0 {vdd} 1u 0)
ren   rail   en     1k
rhg   rail   hg     1k

rs    rfin   0      50
rl    rfout  0      50

xdut rfin rfout hg en iref rail 0 0 lna

.option method=gear reltol=1e-4

.control
save i(l.xdut.xlc.l1)
tran 1n 3u 0 2n
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(l.xdut.xlc.l1)
.endc

.end
