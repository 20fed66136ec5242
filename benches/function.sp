LNA whole-circuit function bench
* ============================================================================
* function.sp  Mode pin cycled high, low, high with a 2.14 GHz tone
* ============================================================================
* The whole circuit runs as transistors, mode decoder included. hg falls at
* 300 ns and rises at 500 ns; the gain is read over the last 100 ns (214
* cycles), 400 ns after the return to high gain, and is judged against the
* gain row only, not as a settled gain. The bias restart begins with a dead
* time while node B recharges from the clamp, and at fast_cold it is not
* yet within 0.1 % of the settled gain in the window. A 20 pF series
* capacitor stands in for a duplexer that is open at DC, so rfin keeps only
* its own DC return, and the step of rfin's DC level at the restart adds a
* slower tail through its 10 kΩ. The switch gates are written too, for the
* time in which both paths conduct, under their net names in the extracted
* core (xatt_gate_si for the schematic's xatt/gate_si).

.include ../circuit/lna.sp
.include supply.inc

* mode pins through 1 kΩ with 1 ns edges
ven   en_in  0      {vdd}
ren   en_in  en     1k
vhg   hg_in  0      pulse({vdd} 0 300n 1n 1n 199n 2)
rhg   hg_in  hg     1k

* -40 dBm available from 50 Ω is 6.32 mV peak EMF
vs    src    0      dc 0 sin(0 6.32m 2.14g 0 0 0)
rs    src    dup    50
cdup  dup    rfin   20p
rl    rfout  0      50

xdut rfin rfout hg en iref vcc 0 0 lna

.option method=gear reltol=1e-4

.control
save v(src) v(rfout) v(xdut.xcore.xatt_gate_si) v(xdut.xcore.xatt_gate_so)
+ v(xdut.xcore.xatt_gate_pi) v(xdut.xcore.xatt_gate_po) v(xdut.xcore.xatt_gate_sa) v(xdut.xcore.xatt_gate_sb)
tran 10p 1000n 0 10p
set wr_singlescale
set wr_vecnames
wrdata function.txt v(src) v(rfout)
wrdata gates.txt v(xdut.xcore.xatt_gate_si) v(xdut.xcore.xatt_gate_so)
+ v(xdut.xcore.xatt_gate_pi) v(xdut.xcore.xatt_gate_po) v(xdut.xcore.xatt_gate_sa) v(xdut.xcore.xatt_gate_sb)
.endc

.end
