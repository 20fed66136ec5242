LNA blocker bench
* ============================================================================
* blocker.sp  In-band IIP3 and gain under a TX tone
* ============================================================================
* The two -30 dBm tones of the ip3 bench and the TX tone start together at
* 100 ns. The quiet window before them gives the current without a tone. The
* last 200 ns hold whole cycles of 2.135, 2.145 and 1.92 to 1.98 GHz in
* 5 MHz steps, and start 400 ns after the tones, as in the bias_hold bench.
*
* Run by blocker.sh on the schematic core with its estimated wire loads, as
* the IIP3 row is judged there.

.include ../circuit/lna.sp
.include supply.inc
.include mode_hg.inc

* -20 dBm available from 50 Ω is 63.2 mV peak EMF; blocker.sh sets the tone
.param tx_emf = 63.2m
.param tx_freq = 1.92g

vs1   src    mid    dc 0 sin(0 20m 2.135g 100n 0 0)
vs2   mid    tx     dc 0 sin(0 20m 2.145g 100n 0 0)
vtx   tx     0      dc 0 sin(0 {tx_emf} {tx_freq} 100n 0 0)
rs    src    rfin   50
rl    rfout  0      50

xdut rfin rfout hg en iref vcc 0 0 lna

.include wire_loads.inc

.option method=gear reltol=1e-5

.control
save v(src) v(rfout) i(vcc) v(xdut.coll) v(xdut.emit)
tran 5p 700n 0 5p
set wr_singlescale
set wr_vecnames
wrdata tones.txt v(src) v(rfout)
wrdata hold.txt i(vcc) v(xdut.coll) v(xdut.emit)
.endc

.end
