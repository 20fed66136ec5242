* ============================================================================
* mode_hg.inc  Mode pins held in high gain through 1 kΩ
* ============================================================================

ven   en_in  0   {vdd}
ren   en_in  en  1k
vhg   hg_in  0   {vdd}
rhg   hg_in  hg  1k
