LNA supply power bench
* ============================================================================
* power.sp  High-gain supply power with Iref, no signal
* ============================================================================

.include ../circuit/lna.sp
.include supply.inc
.include mode_hg.inc

rs    rfin   0      50
rl    rfout  0      50

xdut rfin rfout hg en iref vcc 0 0 lna

.option method=gear reltol=1e-4

.control
* Iref is recorded from its source, so the post step needs no copy of it
save i(vcc) @iref[current]
tran 100p 400n
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vcc) @iref[current]
.endc

.end
