// reset_test: every output of viomonitor_sequencer is 0 or 1, never X or Z,
// from the first clk edge with pd high, through power-down and for 200
// cycles after release.
//
//   iverilog -g2012 -o build/reset_test.vvp rtl/sequencer.sv verification/reset_test.sv
//   vvp -n build/reset_test.vvp
//
// pd is high from time 0 and clk runs; the registers start unknown, as in
// silicon. The decisions are known levels (pseudo-random, changing every
// tick), so that only the sequencer itself could produce an unknown. The
// last line is "unknown_outputs = N", the number of ticks times outputs
// found unknown.

`timescale 1ns / 1ps

module reset_test;

  localparam realtime T_CLK        = 62.5;  // 16 MHz
  localparam int      PD_CYCLES    = 20;    // cycles with pd high
  localparam int      AFTER_CYCLES = 200;   // cycles checked after release

  logic       clk = 1'b0;
  logic       pd  = 1'b1;
  logic [6:0] decision = 7'h55;
  logic       pd_analog, boost;
  logic       reset_odd, compare_odd, transfer_odd;
  logic       reset_even, compare_even, transfer_even, track_in;
  logic [6:0] code;
  logic       valid;

  viomonitor_sequencer dut (
      .clk          (clk),
      .pd           (pd),
      .decision     (decision),
      .pd_analog    (pd_analog),
      .boost        (boost),
      .reset_odd    (reset_odd),
      .compare_odd  (compare_odd),
      .transfer_odd (transfer_odd),
      .reset_even   (reset_even),
      .compare_even (compare_even),
      .transfer_even(transfer_even),
      .track_in     (track_in),
      .code         (code),
      .valid        (valid)
  );

  always #(T_CLK / 2) clk = ~clk;

  // Known, changing decisions: a 7-bit LFSR stepped just after each edge.
  always @(posedge clk) decision <= #1 {decision[5:0], decision[6] ^ decision[5]};

  int unknown_outputs = 0;
  int samples = 0;
  int valids = 0;

  // Checks every output bit in the middle of each tick.
  task automatic check_outputs();
    logic [22:0] all;
    all = {pd_analog, boost, reset_odd, compare_odd, transfer_odd, reset_even,
           compare_even, transfer_even, track_in, code, valid};
    samples++;
    for (int i = 0; i < $bits(all); i++) begin
      if (all[i] !== 1'b0 && all[i] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("unknown output bit %0d (%b) at %0t", i, all[i], $realtime);
      end
    end
  endtask

  initial begin
    @(posedge clk);                       // first edge with pd high
    repeat (PD_CYCLES) begin
      @(negedge clk);
      check_outputs();
      if (pd_analog !== 1'b1) $display("pd_analog not high in power-down");
    end
    #(10.0);                              // release between edges
    pd = 1'b0;
    repeat (AFTER_CYCLES) begin
      @(negedge clk);
      check_outputs();
      if (valid === 1'b1) valids++;
    end
    $display("ticks checked = %0d, valid codes seen = %0d", samples, valids);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
