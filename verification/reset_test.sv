// ---------------------------------------------------------------------------
// reset_test.sv   unknown-output test of the sequencer
// ---------------------------------------------------------------------------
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

  // Decisions are known levels from a 7-bit LFSR stepped just after each
  // edge, so only the sequencer can make an unknown output.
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

  // pd is high from time 0 and the registers start unknown, as in silicon.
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
    $display("unknown_outputs = %0d", unknown_outputs);  // read by make sequencer-test
    $finish(0);
  end

endmodule
