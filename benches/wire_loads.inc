* ============================================================================
* wire_loads.inc  Estimated wire loads of the schematic core
* ============================================================================
* For the benches that judge the schematic transistors. From planned routes:
* about 0.1 fF/um for Metal3 to Metal5 over substrate and about 1 fF for
* every via stack. The instance is xdut.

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
