* ============================================================================
* lna.sp  Receive LNA with off-core coils and mode decoder
* ============================================================================

.include coil.sp
.include lna_core.sp
.include lna_ctrl.sp

.subckt lna rfin rfout hg en iref vcc vss vss_rf le=0.6n

xcore rfin rfout lb_in base emit coll cfeed chk iref hg_on lg_on bias_off vcc vss vss_rf lna_core
xctrl en hg hg_on lg_on bias_off vcc vss lna_ctrl

* ----------------------------------------------------------------------------
* Coils, Q = 10
* ----------------------------------------------------------------------------
* Lb resonates the input with Cin and Cbe. Le sets the 50 Ω real part and
* is the whole inductance from emit to the ground plane, so a package bench
* gives le less its own bond wire to vss_rf.
xlb   lb_in base coil l=3n
xle   emit  vss_rf coil l={le}
* Lc at 5.5 nH or less limits the collector swing under the TX tone
xlc   cfeed coll coil l=5.5n
* Lchk, 15 nH, isolates R1 and node B from the base at RF
xlchk chk   base coil l=15n

.ends lna
