// Power-up reset test for the conversion sequencer.

`timescale 1ns / 1ps

module corlex_seq_reset_tb;

  localparam real T = 200.0;
  localparam int RESET_CLOCKS = 4;
  localparam int RUN_CLOCKS = 1200;

  // DUT
  logic clk = 1'b0, rst_n, cmp;
  logic sel_in, sel_in_b, sel_ref, sel_ref_b, int_gm, int_gm_b, park, park_b;
  logic az_gm, az_gm_b, ped, ped_b, deint, deint_b, rst, rst_b, caz, caz_b, pre, pre_b;
  logic [7:0] code;
  logic valid, under, over, window;

  corlex_seq dut (.*);

  always #(T / 2) clk = ~clk;

  // COMPARATOR
  // Unknown in reset and while the comparator stores its offset, then high
  // 40 clocks into de-integration.
  bit trip = 1'b0;

  always @(posedge deint) trip <= #(40.0 * T) 1'b1;
  always @(posedge caz) trip <= 1'b0;

  always_comb cmp = (rst_n !== 1'b1 || caz !== 1'b0) ? 1'bx : trip;

  // CHECKS
  int unknown_outputs = 0;
  int checks = 0;

  task automatic check(input string when);
    logic [31:0] outputs;
    outputs = {sel_in, sel_in_b, sel_ref, sel_ref_b, int_gm, int_gm_b, park, park_b, az_gm,
               az_gm_b, ped, ped_b, deint, deint_b, rst, rst_b, caz, caz_b, pre, pre_b, code,
               valid, under, over, window};
    checks++;
    for (int i = 0; i < 32; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
    if (^outputs === 1'bx && unknown_outputs <= 20)
      $display("unknown output at %0t ps %s: controls %b code %b valid %b under %b over %b", $time,
               when, outputs[31:12], code, valid, under, over);
  endtask

  // SEQUENCE
  // rst_n starts unknown, so every flop powers up unknown until it falls.
  initial begin
    #3;
    rst_n = 1'b0;
    #2;
    repeat (RESET_CLOCKS * 4) begin
      check("in reset");
      #(T / 4);
    end
    rst_n = 1'b1;
    repeat (RUN_CLOCKS * 4) begin
      check("after reset");
      #(T / 4);
    end
    if (checks != 4 * (RESET_CLOCKS + RUN_CLOCKS)) unknown_outputs++;
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
