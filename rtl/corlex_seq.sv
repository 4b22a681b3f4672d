// Conversion sequencer for the Corlex dual-slope log converter.

`timescale 1ns / 1ps

module corlex_seq #(
    parameter int SETTLE = 4  // conversions with valid low after reset
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       sel_in,
    output logic       sel_in_b,
    output logic       sel_ref,
    output logic       sel_ref_b,
    output logic       int_gm,
    output logic       int_gm_b,
    output logic       park,
    output logic       park_b,
    output logic       az_gm,
    output logic       az_gm_b,
    output logic       ped,
    output logic       ped_b,
    output logic       deint,
    output logic       deint_b,
    output logic       rst,
    output logic       rst_b,
    output logic       caz,
    output logic       caz_b,
    output logic       pre,
    output logic       pre_b,
    output logic [7:0] code,
    output logic       valid,
    output logic       under,
    output logic       over,
    output logic       window   // integration window; the input may change as it falls
);

  // PHASE BOUNDARIES
  localparam logic [8:0] LAST = 9'd499;
  localparam logic [8:0] DEINT_START = 9'd128;
  localparam logic [8:0] DEINT_LAST = 9'd383;
  localparam logic [8:0] AZ_START = 9'd384;
  localparam logic [8:0] AZ_GM_END = 9'd490;
  localparam logic [8:0] RST_END = 9'd497;
  localparam logic [8:0] CAZ_END = 9'd498;
  localparam logic [8:0] PRE_START = 9'd491;

  // The trip seen at the rising edge that ends clock k was sampled on the
  // falling edge of clock k - 2, so the code is k - 129. The last sample
  // (clock 383) comes out of the synchroniser at the end of clock 384.
  localparam logic [8:0] FIRST_SEEN = DEINT_START + 9'd1;
  localparam logic [8:0] LAST_SEEN = DEINT_LAST + 9'd1;

  localparam int SETTLE_BITS = (SETTLE < 1) ? 1 : $clog2(SETTLE + 1);

  // RESET SYNCHRONISER
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end

  // CLOCK COUNTER
  logic [8:0] count, count_next;

  always_comb count_next = (count == LAST) ? 9'd0 : count + 9'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) count <= AZ_START;
    else count <= count_next;

  // COMPARATOR SYNCHRONISER
  // cmp is gated before the first flop outside de-integration, because the
  // comparator output is undefined while it stores its offset.
  logic sampling, cmp_meta, cmp_sync;

  always_comb sampling = (count >= DEINT_START) && (count <= DEINT_LAST);

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= sampling & cmp;
      cmp_sync <= cmp_meta;
    end

  // TRIP DETECTION
  logic watching, trip, armed, tripped;
  logic [7:0] trip_code;

  always_comb begin
    watching = (count >= FIRST_SEEN) && (count <= LAST_SEEN);
    trip     = watching && cmp_sync && !tripped;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      armed     <= 1'b0;
      tripped   <= 1'b0;
      trip_code <= 8'd0;
    end else begin
      if (count_next == DEINT_START) begin
        armed   <= 1'b1;
        tripped <= 1'b0;
      end else if (count == LAST_SEEN) begin
        armed <= 1'b0;
      end
      if (trip) begin
        tripped   <= 1'b1;
        trip_code <= 8'(count - FIRST_SEEN);
      end
    end

  // RESULT REGISTERS
  logic [SETTLE_BITS-1:0] settled;
  logic publish;

  always_comb publish = armed && (count == LAST_SEEN);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code    <= 8'd0;
      under   <= 1'b0;
      over    <= 1'b0;
      valid   <= 1'b0;
      settled <= '0;
    end else if (publish) begin
      code  <= (tripped || trip) ? (trip ? 8'(count - FIRST_SEEN) : trip_code) : 8'd255;
      under <= tripped ? (trip_code == 8'd0) : (trip && count == FIRST_SEEN);
      over  <= !(tripped || trip);
      valid <= (SETTLE_BITS'(SETTLE) == settled);
      if (settled != SETTLE_BITS'(SETTLE)) settled <= settled + 1'b1;
    end

  // RISING-EDGE CONTROLS
  logic integrate_next, deint_next;

  always_comb begin
    integrate_next = (count_next < DEINT_START);
    deint_next = (count_next == DEINT_START) ||
                 (deint && !trip && count_next > DEINT_START && count_next <= DEINT_LAST);
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      window  <= 1'b0;
      sel_in  <= 1'b0;  sel_in_b <= 1'b1;
      int_gm  <= 1'b0;  int_gm_b <= 1'b1;
      ped     <= 1'b0;  ped_b    <= 1'b1;
      deint   <= 1'b0;  deint_b  <= 1'b1;
      az_gm   <= 1'b1;  az_gm_b  <= 1'b0;
      rst     <= 1'b1;  rst_b    <= 1'b0;
      caz     <= 1'b1;  caz_b    <= 1'b0;
    end else begin
      window  <= integrate_next;
      sel_in  <= integrate_next;  sel_in_b <= !integrate_next;
      int_gm  <= integrate_next;  int_gm_b <= !integrate_next;
      ped     <= integrate_next;  ped_b    <= !integrate_next;
      deint   <= deint_next;      deint_b  <= !deint_next;
      az_gm   <= (count_next >= AZ_START) && (count_next < AZ_GM_END);
      az_gm_b <= !((count_next >= AZ_START) && (count_next < AZ_GM_END));
      rst     <= (count_next >= AZ_START) && (count_next < RST_END);
      rst_b   <= !((count_next >= AZ_START) && (count_next < RST_END));
      caz     <= (count_next >= AZ_START) && (count_next < CAZ_END);
      caz_b   <= !((count_next >= AZ_START) && (count_next < CAZ_END));
    end

  // FALLING-EDGE CONTROLS
  // sel_ref, park and pre move on falling edges only: each closes half a
  // clock after its partner opens on a rising edge, and opens half a clock
  // before its partner closes. park therefore opens in the middle of clock
  // 383. sel_ref lets go of inp in the middle of clock 490, once the offset
  // is held, and pre drives inp to the level of vin from the middle of
  // clock 491, a whole clock later, to the middle of clock 499. The WLR's
  // input nodes need more than a microsecond to follow inp at 2 nA, so the
  // precharge takes the last clocks of auto-zero rather than only the three
  // before sel_in.
  logic ref_next, park_next, pre_next;

  always_comb begin
    ref_next  = (count >= DEINT_START) && (count < AZ_GM_END);
    park_next = ((count >= DEINT_START) && (count < DEINT_LAST)) ||
                ((count >= AZ_GM_END) && (count < LAST));
    pre_next  = (count >= PRE_START) && (count < LAST);
  end

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      sel_ref <= 1'b1;  sel_ref_b <= 1'b0;
      park    <= 1'b0;  park_b    <= 1'b1;
      pre     <= 1'b0;  pre_b     <= 1'b1;
    end else begin
      sel_ref <= ref_next;   sel_ref_b <= !ref_next;
      park    <= park_next;  park_b    <= !park_next;
      pre     <= pre_next;   pre_b     <= !pre_next;
    end

endmodule
