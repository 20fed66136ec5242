* ============================================================================
* coil.sp  Lumped off-core coil, Q of 10 at 2.14 GHz
* ============================================================================

.subckt coil a b l=1n
* series loss ωL/10 at 2.14 GHz, the same Q for every coil
l1 a mid {l}
r1 mid b {2*3.14159265*2.14e9*l/10}
.ends coil
