// =============================================================================
// lna_ctrl_tb.sv  Self-checking Icarus bench of the mode decoder
// =============================================================================

`timescale 1ns/1ps

module lna_ctrl_tb;

  localparam real SETTLE = 5.0;
  localparam real WINDOW = 2.0;
  localparam int  STATES = 5;

  logic en;
  logic hg;
  wire  hg_on;
  wire  lg_on;
  wire  bias_off;

  int failures;
  int unknown_outputs;
  int checks;

  lna_ctrl dut (.en(en), .hg(hg), .hg_on(hg_on), .lg_on(lg_on), .bias_off(bias_off));

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  // Outputs as {hg_on, lg_on, bias_off} for the pins and the delayed copy of
  // hg. A path is on only while hg and its copy agree. Power-down is known
  // whatever hg is.
  function automatic logic [2:0] reference(input logic en_in, input logic hg_in,
                                           input logic late_in);
    if (en_in === 1'b0)
      return 3'b001;
    if (en_in !== 1'b1)
      return 3'bxxx;
    case ({hg_in, late_in})
      2'b11:   return 3'b100;
      2'b00:   return 3'b011;
      2'b10:   return 3'b001;
      2'b01:   return 3'b001;
      default: return 3'bxxx;
    endcase
  endfunction

  task automatic compare(input logic [2:0] expected, input string label);
    checks++;
    if ({hg_on, lg_on, bias_off} !== expected) begin
      failures++;
      $display("FAIL %s at %0t: en=%b hg=%b hg_on=%b lg_on=%b bias_off=%b, expected %b",
               label, $time, en, hg, hg_on, lg_on, bias_off, expected);
    end
  endtask

  task automatic count_unknown();
    logic [2:0] outputs;
    outputs = {hg_on, lg_on, bias_off};
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if ($isunknown(outputs[bit_index]))
        unknown_outputs++;
  endtask

  // ---------------------------------------------------------------------------
  // Both paths enabled while Q1 is biased
  // ---------------------------------------------------------------------------
  // Sampled 10 ps after any output change, because zero-delay gates can pass
  // through a state inside one time step that no circuit would show.
  always @(hg_on or lg_on or bias_off) begin
    #0.01;
    if ((hg_on === 1'b1 && lg_on === 1'b1) || (lg_on === 1'b1 && bias_off === 1'b0)) begin
      failures++;
      $display("FAIL overlap at %0t: hg_on=%b lg_on=%b bias_off=%b", $time, hg_on, lg_on, bias_off);
    end
  end

  // ---------------------------------------------------------------------------
  // Input states
  // ---------------------------------------------------------------------------
  // hg is unknown only while en is low, as at power-up.
  logic state_en [STATES] = '{1'b0, 1'b0, 1'b0, 1'b1, 1'b1};
  logic state_hg [STATES] = '{1'b0, 1'b1, 1'bx, 1'b0, 1'b1};

  task automatic settle_in(input int index);
    en = state_en[index];
    hg = state_hg[index];
    #(SETTLE);
    compare(reference(en, hg, hg), $sformatf("settled state %0d", index));
  endtask

  // The kit's model of the delay cell has no delay, so the bench holds the
  // delayed copy at the old hg for a window after each known change of hg.
  logic old_hg;

  task automatic step(input int from, input int to);
    old_hg = hg;
    if (old_hg !== 1'bx && state_hg[to] !== 1'bx && old_hg !== state_hg[to]) begin
      force dut.hg_late = old_hg;
      en = state_en[to];
      hg = state_hg[to];
      #(WINDOW);
      compare(reference(en, hg, old_hg), $sformatf("delay window %0d to %0d", from, to));
      release dut.hg_late;
    end else begin
      en = state_en[to];
      hg = state_hg[to];
    end
    #(SETTLE);
    compare(reference(en, hg, hg), $sformatf("after %0d to %0d", from, to));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    failures        = 0;
    unknown_outputs = 0;
    checks          = 0;

    // reset with hg unknown, then floating
    en = 1'b0;
    hg = 1'bx;
    #(SETTLE);
    count_unknown();
    compare(3'b001, "reset, hg unknown");
    hg = 1'bz;
    #(SETTLE);
    count_unknown();
    compare(3'b001, "reset, hg floating");

    // every ordered pair of states, simultaneous changes included
    for (int from = 0; from < STATES; from++)
      for (int to = 0; to < STATES; to++)
        if (from != to) begin
          settle_in(from);
          step(from, to);
        end

    #(SETTLE);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic_bench complete");
    $finish;
  end

endmodule
