// Conversions of a list of input currents through the sequencer and the analog model.

`timescale 1ns / 1ps

module corlex_model_tb;

  localparam real T = 200.0;
  localparam int SETTLE = 4;

  // SEQUENCER AND MODEL
  logic clk = 1'b0, rst_n = 1'b0, cmp;
  logic sel_in, sel_in_b, sel_ref, sel_ref_b, int_gm, int_gm_b, park, park_b;
  logic az_gm, az_gm_b, ped, ped_b, deint, deint_b, rst, rst_b, caz, caz_b, pre, pre_b;
  logic [7:0] code;
  logic valid, under, over, window;
  real iin;

  corlex_seq #(.SETTLE(SETTLE)) sequencer (.*);

  corlex_model model (
      .iin(iin),
      .int_gm(int_gm),
      .ped(ped),
      .deint(deint),
      .rst(rst),
      .caz(caz),
      .cmp(cmp)
  );

  always #(T / 2) clk = ~clk;

  // INPUT LIST
  real currents[$];
  string inputs, results, trace;
  int fd, got, trace_fd = 0;
  real value;
  bit tracing = 1'b0;

  initial begin
    if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "no +inputs file");
    if (!$value$plusargs("results=%s", results)) $fatal(1, "no +results file");
    fd = $fopen(inputs, "r");
    if (fd == 0) $fatal(1, "input list %s not found", inputs);
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%f\n", value);
      if (got == 1) currents.push_back(value);
      else if (!$feof(fd)) $fatal(1, "unreadable line in %s", inputs);
    end
    $fclose(fd);
    if (currents.size() == 0) $fatal(1, "input list %s is empty", inputs);
  end

  // TRACE
  // With +trace=FILE, the controls and the voltage across C_INT at every clock edge, from the
  // window before the last input's conversion to its code.
  initial if ($value$plusargs("trace=%s", trace)) begin
    trace_fd = $fopen(trace, "w");
    $fdisplay(trace_fd, "# time_ns window valid sel_in int_gm deint rst caz pre cmp vc_v");
  end

  always @(clk) if (tracing)
    $fdisplay(trace_fd, "%.1f %b %b %b %b %b %b %b %b %b %.6e", $realtime, window, valid, sel_in,
              int_gm, deint, rst, caz, pre, cmp, model.vc_now());

  // CONVERSIONS
  // Each input lands as window falls. The conversion that integrates it publishes its code 257
  // clocks after its own window falls.
  initial begin
    #1;
    iin = currents[0];
    #(5 * T);
    rst_n = 1'b1;
    @(posedge valid);
    fd = $fopen(results, "w");
    for (int k = 0; k < currents.size(); k++) begin
      @(negedge window);
      if (k + 1 < currents.size()) iin = currents[k + 1];
      if (k + 2 == currents.size() && trace_fd != 0) tracing = 1'b1;
      repeat (260) @(posedge clk);
      $fdisplay(fd, "%.9e %0d %0d %0d %0d", currents[k], code, under, over, valid);
    end
    $fclose(fd);
    if (trace_fd != 0) $fclose(trace_fd);
    $display("conversions = %0d", currents.size());
    $finish(0);
  end

endmodule
