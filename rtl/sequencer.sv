// viomonitor_sequencer: phase generator, decision deskew and wake-up control
// of the 7-bit current-mode pipeline ADC.
//
// One conversion period is 16 ticks of clk (16 MHz, 62.5 ns a tick). A 4-bit
// counter t names the tick. Every output comes straight from a flip-flop whose
// input is the decode of the next counter value, so during tick n (the period
// after the edge at which t became n) the outputs show the tick-n phases:
//
//   tick       0      1        2..7      8      9        10..15
//   odd        reset  compare  transfer  -      -        -
//   even       -      -        -         reset  compare  transfer
//   track_in   -      -        -         -      -        high
//
// The input is sampled at the end of tick 15. The analog latch of slice k
// holds D_k for 16 ticks from the end of its compare tick. For the sample
// taken just before period p:
//
//   period p   : D1 at the edge starting tick 4, D2 at the edge starting 12
//   period p+1 : D3, D4        period p+2 : D5, D6       period p+3 : D7
//
// The code is presented at the edge starting tick 5 of period p+3, 53 ticks
// after the sampling instant, with valid high for that one tick. The even
// slices work on complemented residues, so b_k = D_k for odd k and ~D_k for
// even k; code = {b1, ..., b7}.
//
// Wake-up: pd resets every register at once. Its falling edge passes
// SYNC_STAGES (2) synchroniser flip-flops; the last one is pd_analog itself,
// so pd_analog falls two edges after pd. At that edge (the release edge)
// boost rises for BOOST_TICKS ticks and t starts at START, chosen so that the
// first sampling instant is SETTLE_TICKS ticks after the release edge. The
// phases run from the release edge so the pipeline flushes while the bias
// settles; the DISCARD code presentations whose samples precede the end of
// the settling count are dropped (code and valid stay unchanged).

`timescale 1ns / 1ps

module viomonitor_sequencer #(
    parameter int SETTLE_TICKS = 48,  // W: release edge to first sampling instant, >= 1
    parameter int BOOST_TICKS  = 16,  // bias fast-start length after release
    parameter int SYNC_STAGES  = 2    // pd synchroniser length (2); pd_analog is the last stage
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [6:0] decision,  // decision[0] = D1 ... decision[6] = D7
    output logic       pd_analog,
    output logic       boost,
    output logic       reset_odd,
    output logic       compare_odd,
    output logic       transfer_odd,
    output logic       reset_even,
    output logic       compare_even,
    output logic       transfer_even,
    output logic       track_in,
    output logic [6:0] code,      // code[6] = b1 from slice 1
    output logic       valid
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  // The first end of tick 15 lands SETTLE_TICKS ticks after the release edge
  // when t starts at -SETTLE_TICKS modulo 16.
  localparam logic [3:0] START = 4'((16 - (SETTLE_TICKS % 16)) % 16);

  // Presentations happen 53 ticks after a sampling instant, every 16 ticks.
  // The first kept one is SETTLE_TICKS + 53 ticks after release; the ones
  // before it (at least one tick after release) number (SETTLE_TICKS + 52) / 16.
  localparam int DISCARD   = (SETTLE_TICKS + 52) / 16;
  localparam int DISCARD_W = $clog2(DISCARD + 1);
  localparam int BOOST_W   = (BOOST_TICKS < 1) ? 1 : $clog2(BOOST_TICKS + 1);

  // Ticks (value of t during the tick before the edge) at which data moves.
  localparam logic [3:0] T_ODD_CAPTURE  = 4'd3;   // edge that starts tick 4
  localparam logic [3:0] T_PRESENT      = 4'd4;   // edge that starts tick 5
  localparam logic [3:0] T_EVEN_CAPTURE = 4'd11;  // edge that starts tick 12

  // ---------------------------------------------------------------------------
  // Power-down synchroniser (SYNC_STAGES >= 2). Its last stage is pd_analog.
  // ---------------------------------------------------------------------------
  localparam int LAST = SYNC_STAGES - 1;

  logic [LAST:0] sync_q;
  logic          run_q;  // counter running during this tick
  logic          run_d;  // counter running during the next tick

  always_ff @(posedge clk or posedge pd) begin
    if (pd) sync_q <= '1;
    else    sync_q <= {sync_q[LAST-1:0], 1'b0};
  end

  assign pd_analog = sync_q[LAST];
  assign run_q     = ~sync_q[LAST];
  assign run_d     = ~sync_q[LAST-1];

  // ---------------------------------------------------------------------------
  // Tick counter and phase outputs (registered next-state decode)
  // ---------------------------------------------------------------------------
  logic [3:0] t_q;
  logic [3:0] t_d;

  always_comb begin
    if (!run_d)     t_d = 4'd0;
    else if (run_q) t_d = t_q + 4'd1;
    else            t_d = START;  // release edge
  end

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      t_q           <= 4'd0;
      reset_odd     <= 1'b0;
      compare_odd   <= 1'b0;
      transfer_odd  <= 1'b0;
      reset_even    <= 1'b0;
      compare_even  <= 1'b0;
      transfer_even <= 1'b0;
      track_in      <= 1'b0;
    end else begin
      t_q           <= t_d;
      reset_odd     <= run_d && (t_d == 4'd0);
      compare_odd   <= run_d && (t_d == 4'd1);
      transfer_odd  <= run_d && (t_d >= 4'd2) && (t_d <= 4'd7);
      reset_even    <= run_d && (t_d == 4'd8);
      compare_even  <= run_d && (t_d == 4'd9);
      transfer_even <= run_d && (t_d >= 4'd10);
      track_in      <= run_d && (t_d >= 4'd10);
    end
  end

  // ---------------------------------------------------------------------------
  // Bias fast-start
  // ---------------------------------------------------------------------------
  logic [BOOST_W-1:0] boost_left_q;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      boost_left_q <= BOOST_W'(BOOST_TICKS);
      boost        <= 1'b0;
    end else if (!run_d) begin
      boost_left_q <= BOOST_W'(BOOST_TICKS);
      boost        <= 1'b0;
    end else if (boost_left_q != '0) begin
      boost_left_q <= boost_left_q - 1'b1;
      boost        <= 1'b1;
    end else begin
      boost        <= 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Decision capture and deskew
  // ---------------------------------------------------------------------------
  // At the tick-4 edge of period q the odd latches hold D1 of sample q, D3 of
  // q-1, D5 of q-2 and D7 of q-3. At the tick-12 edge the even latches hold
  // D2 of q, D4 of q-1 and D6 of q-2, and the partial codes move one stage on:
  //   s0 = b1..b2 of q, s1 = b1..b4 of q-1, s2 = b1..b6 of q-2.
  // At the tick-5 edge of q, s2 (loaded at the tick-12 edge of q-1) and b7
  // both belong to sample q-3.
  logic       odd_capture, even_capture, present;
  logic       b1_q, b3_q, b5_q, b7_q;
  logic [1:0] s0_q;
  logic [3:0] s1_q;
  logic [5:0] s2_q;

  assign odd_capture  = run_q && (t_q == T_ODD_CAPTURE);
  assign even_capture = run_q && (t_q == T_EVEN_CAPTURE);
  assign present      = run_q && (t_q == T_PRESENT);

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      b1_q <= 1'b0;
      b3_q <= 1'b0;
      b5_q <= 1'b0;
      b7_q <= 1'b0;
    end else if (odd_capture) begin
      b1_q <= decision[0];
      b3_q <= decision[2];
      b5_q <= decision[4];
      b7_q <= decision[6];
    end
  end

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      s0_q <= '0;
      s1_q <= '0;
      s2_q <= '0;
    end else if (even_capture) begin
      s0_q <= {b1_q, ~decision[1]};
      s1_q <= {s0_q, b3_q, ~decision[3]};
      s2_q <= {s1_q, b5_q, ~decision[5]};
    end
  end

  // ---------------------------------------------------------------------------
  // Output code and valid
  // ---------------------------------------------------------------------------
  logic [DISCARD_W-1:0] discard_q;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      discard_q <= DISCARD_W'(DISCARD);
      code      <= '0;
      valid     <= 1'b0;
    end else if (present && (discard_q != '0)) begin
      discard_q <= discard_q - 1'b1;
      valid     <= 1'b0;
    end else if (present) begin
      code      <= {s2_q, b7_q};
      valid     <= 1'b1;
    end else begin
      valid     <= 1'b0;
    end
  end

endmodule
