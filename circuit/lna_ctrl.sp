* =============================================================================
* lna_ctrl.sp  Mode decoder and switch drivers from standard cells
* =============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt lna_ctrl en hg hg_on lg_on bias_off vcc gnd

* -----------------------------------------------------------------------------
* Decode
* -----------------------------------------------------------------------------
* Each path is enabled only while hg and its delayed copy agree, so a change
* of hg drops the old path at once and raises the new one a delay later.
* This gives break-before-make without a loop between the outputs. Synthesis
* sees hg_late as redundant, so a synthesised version must keep the delay cell.
xinven   en_n     en                  vcc gnd  sg13g2_inv_1
xdelay   hg_late  hg                  vcc gnd  sg13g2_dlygate4sd3_1
xandhg   hg_dec   en    hg   hg_late  vcc gnd  sg13g2_and3_1
xnorlg   lg_dec   en_n  hg   hg_late  vcc gnd  sg13g2_nor3_1
xnandb   bias_dec en    hg   hg_late  vcc gnd  sg13g2_nand3_1

* -----------------------------------------------------------------------------
* Output drivers
* -----------------------------------------------------------------------------
xbufhg   hg_on    hg_dec              vcc gnd  sg13g2_buf_4                    ; 3.4 pF of bypass and switch gates
xbuflg   lg_on    lg_dec              vcc gnd  sg13g2_buf_4                    ; 2.5 pF of bypass and switch gates
xbufb    bias_off bias_dec            vcc gnd  sg13g2_buf_2                    ; one clamp gate

.ends lna_ctrl
