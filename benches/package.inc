* ============================================================================
* package.inc  Package between the board and the IP's pins
* ============================================================================
* The integration conditions of the datasheet. The port board is the
* board's ground plane, which the die's vss and vss_rf reach only through
* their bond wires.
* Each RF pin has a 60 fF pad to the die's vss and a 1 nH, 0.1 Ω bond wire.
* vss has its own bond (lvss with 0.05 Ω) and vss_rf its own (lvss_rf with
* 0.03 Ω, the same 0.1 Ω a nanohenry), and both meet the board through an
* inductance that they share (lshared, no resistance, so that nothing damps
* it). The vss resistance stays 0.05 Ω at every lvss of a sweep, the
* smaller damping for the larger bonds. vcc has a 1 nH, 0.1 Ω bond to the
* supply. lna_packaged is the IP in that package; its core's coil is Le
* less vss_rf's bond, so that the inductance from emit to the ground plane
* stays Le.

.subckt package rfin rfout vcc board rfin_die rfout_die vcc_die vss vss_rf
+ lvss=0.5n lvss_rf=0.3n lshared=0

* RF pins: bond wire, then the pad on the die
lbin   rfin    bin      1n
rbin   bin     rfin_die 0.1
cpin   rfin_die vss     60f
lbout  rfout   bout     1n
rbout  bout    rfout_die 0.1
cpout  rfout_die vss    60f

* Supply
lbvcc  vcc     bvcc     1n
rbvcc  bvcc    vcc_die  0.1

* Grounds: own bonds, then the shared inductance to the plane
rbvss  vss     bvss     0.05
lbvss  bvss    common   {lvss}
rbrf   vss_rf  brf      0.03
lbrf   brf     common   {lvss_rf}
lshare common  board    {lshared}

.ends package

.subckt lna_packaged rfin rfout hg en iref vcc board
+ lvss=0.5n lvss_rf=0.3n lshared=0 le=0.6n
xpkg rfin rfout vcc board rfin_die rfout_die vcc_die vss vss_rf package
+ lvss={lvss} lvss_rf={lvss_rf} lshared={lshared}
xlna rfin_die rfout_die hg en iref vcc_die vss vss_rf lna le={le-lvss_rf}
.ends lna_packaged
