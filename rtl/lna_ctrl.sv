// =============================================================================
// lna_ctrl.sv  LNA mode decoder with break-before-make
// =============================================================================

module lna_ctrl (
  input  logic en,
  input  logic hg,
  output logic hg_on,
  output logic lg_on,
  output logic bias_off
);

  wire hg_late;
  wire hg_dec;
  wire lg_dec;
  wire bias_dec;

  // ---------------------------------------------------------------------------
  // Delayed copy of hg
  // ---------------------------------------------------------------------------
  // A path is enabled only while hg and hg_late agree, so a change of hg drops
  // the old path at once and raises the new one a delay later. Synthesis and
  // OpenROAD both see hg_late as a plain buffer of hg, so the flow must mark
  // this instance dont_touch before its first buffer removal.
  sg13g2_dlygate4sd3_1 u_delay (.A(hg), .X(hg_late));

  // ---------------------------------------------------------------------------
  // Decode
  // ---------------------------------------------------------------------------
  assign hg_dec   =   en &  hg &  hg_late;
  assign lg_dec   =   en & ~hg & ~hg_late;
  assign bias_dec = ~(en &  hg &  hg_late);

  // ---------------------------------------------------------------------------
  // Output drivers
  // ---------------------------------------------------------------------------
  // Instantiated by name and kept dont_touch: the loads are analog (gate
  // bypass and switch gates behind their series resistors, 3.4 pF on hg_on)
  // and exceed the Liberty max_capacitance of buf_4, so the flow's own sizing
  // would not reproduce the edges that the whole-circuit benches verify.
  sg13g2_buf_4 u_drive_hg   (.A(hg_dec),   .X(hg_on));     // 3.4 pF
  sg13g2_buf_4 u_drive_lg   (.A(lg_dec),   .X(lg_on));     // 2.5 pF
  sg13g2_buf_2 u_drive_bias (.A(bias_dec), .X(bias_off));  // one clamp gate

endmodule
