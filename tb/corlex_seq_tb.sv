// Self-checking testbench for the conversion sequencer.

`timescale 1ns / 1ps

module corlex_seq_tb;

  localparam real T = 200.0;
  localparam int SETTLE = 4;
  localparam int MAX_REPORTS = 40;

  // DUT
  logic clk = 1'b0, rst_n = 1'b1, cmp;
  logic sel_in, sel_in_b, sel_ref, sel_ref_b, int_gm, int_gm_b, park, park_b;
  logic az_gm, az_gm_b, ped, ped_b, deint, deint_b, rst, rst_b, caz, caz_b, pre, pre_b;
  logic [7:0] code;
  logic valid, under, over, window;

  corlex_seq #(.SETTLE(SETTLE)) dut (.*);

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_REPORTS) $display("FAIL at %0t ns: %s", $time, what);
    else if (failures == MAX_REPORTS + 1) $display("further failures not listed");
  endtask

  // CLOCK
  bit clock_on = 1'b1;

  always begin
    #(T / 2);
    if (clock_on) clk = ~clk;
  end

  // REFERENCE PHASE
  // The reference locks onto the first sel_in rise after reset and then
  // counts rising edges on its own.
  bit synced = 1'b0;
  int k = -1;
  int clocks_unsynced = 0;


  // ANALOG MODEL
  // The real-number model of the analog part returns cmp from the sequencer's own controls.
  // Outside de-integration the comparator is in reset or idle, and its level there is set by
  // idle_mode (0 unknown, 1 high, 2 low, 3 toggling) to prove that the sequencer ignores it.
  real iin = 63e-9;
  logic model_cmp;
  int idle_mode = 0;
  bit idle_toggle = 1'b0;

  corlex_model model (
      .iin(iin),
      .int_gm(int_gm),
      .ped(ped),
      .deint(deint),
      .rst(rst),
      .caz(caz),
      .cmp(model_cmp)
  );

  always #37 idle_toggle = ~idle_toggle;

  // Every rising-edge action of the reference sits in this one block, so
  // no other process reads k in the same time step as its update.
  event tick;

  always @(posedge clk) begin
    if (synced) k = (k + 1) % 500;
    else if (rst_n) clocks_unsynced++;
    ->tick;
  end

  logic idle_value;
  bit idle_window;

  always_comb begin
    case (idle_mode)
      0: idle_value = 1'bx;
      1: idle_value = 1'b1;
      2: idle_value = 1'b0;
      default: idle_value = idle_toggle;
    endcase
    idle_window = !rst_n || !synced || k < 128 || k > 383;
    cmp = idle_window ? idle_value : model_cmp;
  end

  // REFERENCE RESULT
  // The first falling-edge sample in de-integration that sees cmp high
  // gives the code.
  int ref_code, ref_sample;
  bit ref_under, ref_over, ref_seen;

  always @(negedge clk)
    if (synced) begin
      if (k == 128) begin
        ref_seen = 1'b0;
        ref_sample = 1000;
      end
      if (k >= 128 && k <= 383 && !ref_seen && cmp === 1'b1) begin
        ref_seen = 1'b1;
        ref_sample = k - 128;
      end
      if (k == 383) begin
        ref_code  = ref_seen ? ref_sample : 255;
        ref_under = ref_seen && ref_sample == 0;
        ref_over  = !ref_seen;
      end
    end

  // MODEL TRANSFER
  // The code that the model's own transfer gives for the input, the integration time and the
  // hold that the sequencer produced: the first de-integration sample at or after the predicted
  // trip. A sample within 1 ps of the trip may go either way and is counted as a tie.
  localparam real TIE = 0.001;
  real t_integrate_start, t_integrate, t_stored, t_trip;
  int want_code = -1, want_sample, ties = 0;
  bit want_under, want_over, want_seen, want_tie;

  always @(posedge int_gm) t_integrate_start = $realtime;
  always @(negedge int_gm) t_integrate = $realtime - t_integrate_start;
  always @(negedge caz) t_stored = $realtime;

  always @(posedge deint)
    t_trip = $realtime + 1e9 * model.trip_after_deint(iin, 1e-9 * t_integrate,
                                                     1e-9 * ($realtime - t_stored));

  always @(negedge clk)
    if (synced) begin
      if (k == 128) begin
        want_seen = 1'b0;
        want_tie = 1'b0;
        want_sample = 1000;
      end
      if (k >= 128 && k <= 383 && !want_seen) begin
        if ($realtime > t_trip - TIE && $realtime < t_trip + TIE) want_tie = 1'b1;
        if ($realtime >= t_trip) begin
          want_seen = 1'b1;
          want_sample = k - 128;
        end
      end
      if (k == 383) begin
        want_code  = want_seen ? want_sample : 255;
        want_under = want_seen && want_sample == 0;
        want_over  = !want_seen;
      end
    end

  // EXPECTED CONTROLS
  localparam int N = 11;

  function automatic logic [N-1:0] controls(input int kk, input bit low_half, input int sample);
    logic s_in, s_ref, i_gm, pk, azg, pd, di, rs, cz, pc, win;
    s_in  = kk < 128;
    i_gm  = kk < 128;
    pd    = kk < 128;
    win   = kk < 128;
    s_ref = (kk == 128 && low_half) || (kk >= 129 && kk <= 489) || (kk == 490 && !low_half);
    pk    = (kk == 128 && low_half) || (kk >= 129 && kk <= 382) || (kk == 383 && !low_half) ||
            (kk == 490 && low_half) || (kk >= 491 && kk <= 498) || (kk == 499 && !low_half);
    pc    = (kk == 491 && low_half) || (kk >= 492 && kk <= 498) || (kk == 499 && !low_half);
    azg   = kk >= 384 && kk <= 489;
    rs    = kk >= 384 && kk <= 496;
    cz    = kk >= 384 && kk <= 497;
    di    = kk >= 128 && kk <= 383 && kk < sample + 130;
    return {s_in, s_ref, i_gm, pk, azg, pd, di, rs, cz, pc, win};
  endfunction

  localparam logic [N-1:0] RESET_STATE = 11'b01001001100;  // auto-zero controls on
  function automatic string name_of(input int i);
    case (i)
      0: return "sel_in";
      1: return "sel_ref";
      2: return "int_gm";
      3: return "park";
      4: return "az_gm";
      5: return "ped";
      6: return "deint";
      7: return "rst";
      8: return "caz";
      9: return "pre";
      default: return "window";
    endcase
  endfunction

  // window has no complement, so it stands against its own inverse there.
  function automatic logic [N-1:0] trues();
    return {sel_in, sel_ref, int_gm, park, az_gm, ped, deint, rst, caz, pre, window};
  endfunction

  function automatic logic [N-1:0] complements();
    return {sel_in_b, sel_ref_b, int_gm_b, park_b, az_gm_b, ped_b, deint_b, rst_b, caz_b, pre_b,
            !window};
  endfunction

  // RESULT TRACKING
  bit powered = 1'b0;           // outputs are unknown until the first reset
  int published = 0;            // conversions published since reset
  logic [7:0] held_code = 8'd0;
  logic held_under = 1'b0, held_over = 1'b0, held_valid = 1'b0;
  bit codes_seen[256];
  bit under_seen = 1'b0, over_seen = 1'b0;

  // CHECKS AT EVERY QUARTER CLOCK
  task automatic check_outputs(input bit low_half);
    logic [N-1:0] got, want, got_b;
    if (!powered) return;
    got = trues();
    got_b = complements();
    if (^{got, got_b, code, valid, under, over} === 1'bx)
      fail($sformatf("unknown output: controls %b/%b code %b valid %b under %b over %b", got,
                     got_b, code, valid, under, over));
    if (rst_n && ^{dut.cmp_meta, dut.cmp_sync} === 1'bx)
      fail("unknown comparator level reached the synchroniser");
    if (got_b !== ~got)
      fail($sformatf("complement mismatch: true %b complement %b", got, got_b));
    if (sel_in && sel_ref) fail("sel_in and sel_ref both closed");
    if (int_gm && park) fail("int_gm and park both closed");
    if (az_gm && park) fail("az_gm and park both closed");
    if (pre && (sel_in || sel_ref)) fail("pre closed together with an input switch");

    if (!rst_n) want = RESET_STATE;
    else if (synced) want = controls(k, low_half, ref_sample);
    else want = got;
    for (int i = 0; i < N; i++)
      if (got[N-1-i] !== want[N-1-i])
        fail($sformatf("%s = %b, expected %b at k = %0d %s half", name_of(i), got[N-1-i], want[N-1-i],
                       k, low_half ? "low" : "high"));

    if (!(synced && k == 385 && !low_half) &&
        {code, under, over, valid} !== {held_code, held_under, held_over, held_valid})
      fail($sformatf("result moved outside publication: code %0d under %b over %b valid %b", code,
                     under, over, valid));
  endtask

  task automatic check_publication();
    if (code !== 8'(ref_code) || under !== ref_under || over !== ref_over)
      fail($sformatf("code %0d under %b over %b, reference %0d under %b over %b", code, under,
                     over, ref_code, ref_under, ref_over));
    if (want_tie) ties++;
    else if (code !== 8'(want_code) || under !== want_under || over !== want_over)
      fail($sformatf("code %0d under %b over %b, model transfer %0d under %b over %b at %.4g A",
                     code, under, over, want_code, want_under, want_over, iin));
    codes_seen[code] = 1'b1;
    if (under) under_seen = 1'b1;
    if (over) over_seen = 1'b1;
    published++;
    if (valid !== (published > SETTLE))
      fail($sformatf("valid = %b in conversion %0d after reset", valid, published));
    {held_code, held_under, held_over, held_valid} = {code, under, over, valid};
  endtask

  always @(posedge clk) begin
    #(T / 4);
    if (!synced && rst_n && sel_in === 1'b1) begin
      synced = 1'b1;
      k = 0;
      if (clocks_unsynced > 120)
        fail($sformatf("first integration %0d clocks after reset release", clocks_unsynced));
    end
    if (synced && k == 385) check_publication();
    check_outputs(1'b0);
  end

  always @(negedge clk) begin
    #(T / 4);
    check_outputs(1'b1);
  end

  always @(sel_in, sel_ref, int_gm, park, az_gm, pre) begin
    #0.001;
    if (sel_in && sel_ref) fail("sel_in and sel_ref overlap");
    if (pre && (sel_in || sel_ref)) fail("pre overlaps an input switch");
    if (int_gm && park) fail("int_gm and park overlap");
    if (az_gm && park) fail("az_gm and park overlap");
  end

  // STIMULUS TASKS
  task automatic wait_k(input int target);
    do @tick; while (!(synced && k == target));
  endtask

  // Each input is applied after the previous conversion has published, well after its window.
  task automatic convert(input real current);
    iin = current;
    wait_k(0);
    wait_k(386);
  endtask

  task automatic stopped(input real current, input int at_k, input real after_edge,
                         input real length);
    iin = current;
    wait_k(0);
    stop_clock(at_k, after_edge, length);
    wait_k(386);
  endtask

  task automatic apply_reset(input real at_ns, input int clocks);
    #(at_ns);
    rst_n = 1'b0;
    powered = 1'b1;
    #0.5;
    if (trues() !== RESET_STATE || complements() !== ~RESET_STATE ||
        {code, under, over, valid, window} !== 12'd0)
      fail($sformatf("reset not asynchronous: controls %b code %0d valid %b", trues(), code,
                     valid));
    synced = 1'b0;
    k = -1;
    clocks_unsynced = 0;
    published = 0;
    {held_code, held_under, held_over, held_valid} = '0;
    repeat (clocks) @(posedge clk);
    #(T / 3);
    rst_n = 1'b1;
  endtask

  task automatic stop_clock(input int at_k, input real after_edge, input real length);
    logic [2*N+10:0] frozen;
    wait_k(at_k);
    #(after_edge);
    clock_on = 1'b0;
    frozen = {trues(), complements(), code, valid, under, over};
    #(length);
    if ({trues(), complements(), code, valid, under, over} !== frozen)
      fail($sformatf("outputs moved while the clock was stopped at k = %0d", at_k));
    clock_on = 1'b1;
  endtask

  // TEST SEQUENCE
  // The scan runs from well below 2 nA to well above 2 uA in steps of a third of a code, so
  // that every code, the under flag and the over flag come up.
  localparam int SCAN = 700;
  localparam real SCAN_LOW = 0.3e-9, SCAN_HIGH = 30e-6;

  initial begin
    int missing;

    // settling after power-up reset
    apply_reset(30.0, 4);
    for (int n = 0; n < SETTLE + 2; n++) begin
      idle_mode = n % 4;
      convert(63e-9);
    end

    // input scan
    for (int n = 0; n < SCAN; n++) begin
      idle_mode = n % 4;
      convert(SCAN_LOW * $exp($ln(SCAN_HIGH / SCAN_LOW) * n / (SCAN - 1.0)));
    end

    // clock stopped in each phase
    stopped(20e-9, 60, 20.0, 7300.0);
    stopped(200e-9, 200, 50.0, 10000.0);
    stopped(6e-9, 100, 150.0, 5100.0);
    stopped(1e-6, 420, 150.0, 4000.0);
    convert(63e-9);

    // reset during integration, then during de-integration
    wait_k(50);
    apply_reset(61.0, 3);
    for (int n = 0; n < SETTLE + 1; n++) convert(20e-9);
    wait_k(300);
    apply_reset(133.0, 5);
    for (int n = 0; n < SETTLE + 1; n++) convert(1.5e-6);

    // short reset pulse in auto-zero
    wait_k(450);
    apply_reset(37.0, 0);
    for (int n = 0; n < SETTLE + 1; n++) convert(3e-9);

    // coverage
    missing = 0;
    foreach (codes_seen[c]) if (!codes_seen[c]) missing++;
    if (missing > 0) fail($sformatf("%0d codes never published", missing));
    if (!under_seen) fail("under never set");
    if (!over_seen) fail("over never set");

    wait_k(10);
    $display("ties = %0d", ties);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #200ms;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
