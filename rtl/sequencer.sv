// ---------------------------------------------------------------------------
// sequencer.sv   phases, wake-up and code alignment of the converter
// ---------------------------------------------------------------------------
// ngspice's d_cosim loads this module into Icarus and needs its timescale.
`timescale 1ns / 1ps

module viomonitor_sequencer #(
    parameter int SETTLE_TICKS = 80,  // W: release edge to first sampling instant, >= 1
    parameter int BOOST_TICKS  = 32,  // bias fast-start length after release
    parameter int SYNC_STAGES  = 2    // pd synchroniser length, at least 2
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
  // t starts at -SETTLE_TICKS modulo 16 on the release edge, so the first end
  // of tick 15 comes exactly SETTLE_TICKS ticks after it.
  localparam logic [3:0] START = 4'((16 - (SETTLE_TICKS % 16)) % 16);

  // The phases run from the release edge, so codes are presented every 16
  // ticks before the first settled sample is through the pipeline. The first
  // one kept comes SETTLE_TICKS + 53 ticks after release, and the earlier
  // ones, at least one tick after release, number (SETTLE_TICKS + 52) / 16.
  localparam int DISCARD   = (SETTLE_TICKS + 52) / 16;
  localparam int DISCARD_W = $clog2(DISCARD + 1);
  localparam int BOOST_W   = (BOOST_TICKS < 1) ? 1 : $clog2(BOOST_TICKS + 1);

  // data moves at the edge that ends these ticks
  localparam logic [3:0] T_ODD_CAPTURE  = 4'd3;   // edge that starts tick 4
  localparam logic [3:0] T_PRESENT      = 4'd4;   // edge that starts tick 5
  localparam logic [3:0] T_EVEN_CAPTURE = 4'd11;  // edge that starts tick 12

  // ---------------------------------------------------------------------------
  // Power-down synchroniser
  // ---------------------------------------------------------------------------
  // pd resets every register at once, but its falling edge passes SYNC_STAGES
  // flip-flops. The last one is pd_analog, which starts the counter.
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
  // Tick counter and phases
  // ---------------------------------------------------------------------------
  // Each phase is decoded from the next count and registered, so the analog
  // switches see no decode glitch and tick n's phases are high during tick n.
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
  // both belong to sample q-3. Even slices work on complemented residues, so
  // D2, D4 and D6 are inverted on capture.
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
