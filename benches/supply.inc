* ============================================================================
* supply.inc  Supply and Iref for every LNA bench
* ============================================================================

.param iref_bias = 0.5m

vcc   vcc   0     {vdd}
iref  0     iref  {iref_bias}
rref  iref  0     100k
