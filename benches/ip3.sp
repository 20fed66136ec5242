LNA two-tone IIP3 bench
* ============================================================================
* ip3.sp  High-gain IIP3, two tones at 2.135 and 2.145 GHz
* ============================================================================
* -30 dBm a tone. The last 200 ns hold 427 and 429 cycles, and start 300 ns
* after the tones, five restart time constants.
*
* The specification judges IIP3 on the schematic transistors, so this deck
* is run by ip3_schematic.sh on the schematic core, not on the extracted one,
* and carries the core's estimated wire loads itself.

.include ../circuit/lna.sp
.include supply.inc
.include mode_hg.inc

* -30 dBm available from 50 Ω is 20 mV peak EMF for each tone
vs1   src    mid    dc 0 sin(0 20m 2.135g 0 0 0)
vs2   mid    0      dc 0 sin(0 20m 2.145g 0 0 0)
rs    src    rfin   50
rl    rfout  0      50

xdut rfin rfout hg en iref vcc 0 0 lna

* ----------------------------------------------------------------------------
* Estimated wire loads of the schematic core
* ----------------------------------------------------------------------------
* From planned routes: about 0.1 fF/um for Metal3 to Metal5 over substrate
* and about 1 fF for every via stack.
cw_rfin   rfin                 0      40f
cw_rfout  rfout                0      40f
cw_base   xdut.base            0      30f
cw_emit   xdut.emit            0      25f
cw_coll   xdut.coll            0      30f
cw_nodeb  iref                 0      10f
cw_lbin   xdut.lb_in           0      40f
cw_chk    xdut.chk             0      40f
cw_cfeed  xdut.cfeed           0      40f
cw_lnain  xdut.xcore.lna_in    0      20f
cw_lnaout xdut.xcore.lna_out   0      20f
cw_pins   rfin                 rfout  2f

.option method=gear reltol=1e-5

.control
save v(src) v(rfout)
tran 5p 500n 0 5p
set wr_singlescale
set wr_vecnames
wrdata ip3.txt v(src) v(rfout)
.endc

.end
