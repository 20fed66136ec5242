LNA two-tone IIP3 bench
* ============================================================================
* ip3.sp  High-gain IIP3, two tones at 2.135 and 2.145 GHz
* ============================================================================
* -30 dBm a tone. The last 200 ns hold 427 and 429 cycles, and start 300 ns
* after the tones, five restart time constants.
*
* The specification judges IIP3 on the schematic transistors, so this deck
* is run by ip3_schematic.sh on the schematic core, not on the extracted one,
* with the core's estimated wire loads.

.include ../circuit/lna.sp
.include supply.inc
.include mode_hg.inc

* -30 dBm available from 50 Ω is 20 mV peak EMF for each tone
vs1   src    mid    dc 0 sin(0 20m 2.135g 0 0 0)
vs2   mid    0      dc 0 sin(0 20m 2.145g 0 0 0)
rs    src    rfin   50
rl    rfout  0      50

xdut rfin rfout hg en iref vcc 0 0 lna

.include wire_loads.inc

.option method=gear reltol=1e-5

.control
save v(src) v(rfout)
tran 5p 500n 0 5p
set wr_singlescale
set wr_vecnames
wrdata ip3.txt v(src) v(rfout)
.endc

.end
