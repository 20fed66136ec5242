LNA bias hold bench
* ============================================================================
* bias_hold.sp  Collector current under a -20 dBm TX tone at 1.95 GHz
* ============================================================================
* Quiet until 300 ns, then the tone. Each window starts at least five restart
* time constants (R1 with the base capacitance, about 60 ns) after a change.

.include ../circuit/lna.sp
.include supply.inc
.include mode_hg.inc

* -20 dBm available from 50 Ω is 63.2 mV peak EMF; rows of the project's own
* and make txsweep set others. Both windows hold whole cycles from 1.92 to
* 1.98 GHz in 10 MHz steps.
.param tone_emf = 63.2m
.param tone_freq = 1.95g
vs    src    0      dc 0 sin(0 {tone_emf} {tone_freq} 300n 0 0)
rs    src    rfin   50
rl    rfout  0      50

xdut rfin rfout hg en iref vcc 0 0 lna

.option method=gear reltol=1e-4

.control
save i(vcc) v(xdut.coll) v(xdut.emit)
tran 10p 800n 0 20p
set wr_singlescale
set wr_vecnames
wrdata hold.txt i(vcc) v(xdut.coll) v(xdut.emit)
.endc

.end
