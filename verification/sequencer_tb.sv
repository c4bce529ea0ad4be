// ---------------------------------------------------------------------------
// sequencer_tb.sv   self-checking testbench of the sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_lane #(
    parameter int W    = 48,
    parameter int B    = 16
) (
    input logic clk,
    input logic pd
);

  localparam int       TICKS_PER_CODE = 16;
  localparam int       LATENCY        = 53;     // sampling instant to valid
  localparam realtime  T_HOLD         = 0.5;    // latch clock-to-output, ns
  localparam realtime  T_REGEN        = 10.0;   // latch regeneration, ns (X)
  localparam int       DEPTH          = 1024;   // remembered samples
  localparam int       VECTORS_MAX    = 4096;

  logic [6:0] decision;
  logic       pd_analog, boost;
  logic       reset_odd, compare_odd, transfer_odd;
  logic       reset_even, compare_even, transfer_even, track_in;
  logic [6:0] code;
  logic       valid;

  viomonitor_sequencer #(
      .SETTLE_TICKS(W),
      .BOOST_TICKS (B)
  ) dut (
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

  int checks   = 0;
  int failures = 0;
  int codes    = 0;   // valid codes compared with their input

  // ---------------------------------------------------------------------------
  // Reference time base
  // ---------------------------------------------------------------------------
  // The bench counts its own time from the fall of pd and never reads the
  // sequencer's counter. r = edges - 2 is 0 at the release edge, and during
  // tick r the tick number is (r - W) mod 16.
  int edges = 0;  // rising edges since pd fell (0 while pd is high)

  always @(posedge clk or posedge pd) begin
    if (pd) edges <= 0;
    else    edges <= edges + 1;
  end

  function automatic int tick_of(input int r);
    return ((r - W) % TICKS_PER_CODE + TICKS_PER_CODE) % TICKS_PER_CODE;
  endfunction

  // ---------------------------------------------------------------------------
  // Model vectors
  // ---------------------------------------------------------------------------
  // Each sample takes the next vector of the model's decisions, D1 to D7 as
  // the slices latch them, and the code that the model gives for them. The
  // vectors repeat once used up.
  logic [6:0] model_decision[VECTORS_MAX];
  logic [6:0] model_code    [VECTORS_MAX];
  int         vectors = 0;
  int         inputs  = 0;            // vectors handed out so far
  int         sample_vector[DEPTH];   // by sample number since release
  logic       sample_taken [DEPTH];

  initial begin : load
    string decision_file, code_file;
    if (!$value$plusargs("decisions=%s", decision_file) || !$value$plusargs("codes=%s", code_file)
        || !$value$plusargs("vectors=%d", vectors) || vectors < 1 || vectors > VECTORS_MAX) begin
      $display("FAIL: the model vectors are not given (+decisions, +codes, +vectors)");
      vectors = 0;
    end else begin
      $readmemh(decision_file, model_decision, 0, vectors - 1);
      $readmemh(code_file, model_code, 0, vectors - 1);
    end
  end

  function automatic int next_input();
    int index;
    index = (vectors > 0) ? inputs % vectors : 0;
    inputs++;
    return index;
  endfunction

  // Sample number of a sampling edge r_s (r_s >= 0, tick 0 starts there).
  function automatic int sample_of(input int r_s);
    return (r_s - (W % TICKS_PER_CODE)) / TICKS_PER_CODE;
  endfunction

  // D_k of a sample, k = 1..7
  function automatic logic d_of(input int index, input int k);
    return model_decision[index][k-1];
  endfunction

  // Slice k latches a sample's decision at the end of its compare tick, the
  // edge r_s + 8k - 6, and holds it for 16 ticks. The latch output is X for
  // T_REGEN after each latching edge and for any sample taken before release,
  // so a capture at the wrong edge shows up as an X or a wrong code.
  initial decision = 'x;

  always @(posedge clk) begin : latches
    int         r, r_s, k;
    logic [6:0] next_d;
    logic [6:0] latching;

    #(T_HOLD);  // the latch output moves after the edge, never at it
    r = edges - 2;
    next_d   = decision;
    latching = '0;
    if (pd || r < 0) begin
      next_d = 'x;
      for (int i = 0; i < DEPTH; i++) sample_taken[i] = 1'b0;
    end else begin
      if (tick_of(r) == 0) begin
        sample_vector[sample_of(r) % DEPTH] = next_input();
        sample_taken[sample_of(r) % DEPTH] = 1'b1;
      end
      for (k = 1; k <= 7; k++) begin
        r_s = r - (8 * k - 6);
        if (tick_of(r_s) == 0) begin
          latching[k-1] = 1'b1;
          if (r_s >= 0 && sample_taken[sample_of(r_s) % DEPTH])
            next_d[k-1] = d_of(sample_vector[sample_of(r_s) % DEPTH], k);
          else
            next_d[k-1] = 1'bx;  // sample taken before release
        end
      end
    end
    for (k = 0; k < 7; k++) if (latching[k]) decision[k] = 1'bx;
    if (pd || r < 0) decision = 'x;
    #(T_REGEN);
    decision = next_d;
  end

  // ---------------------------------------------------------------------------
  // Checks, in the middle of every tick
  // ---------------------------------------------------------------------------
  logic [6:0] exp_code = '0;
  logic       prev_valid = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("FAIL W=%0d t=%0t r=%0d: %s", W, $realtime, edges - 2, what);
    end
  endtask

  always @(negedge clk) begin : compare_outputs
    int         r, t;
    bit         running;
    logic [5:0] exp_phase, phase;
    logic       exp_valid, exp_boost;

    r       = edges - 2;
    running = !pd && r >= 0;
    t       = running ? tick_of(r) : 0;

    exp_phase = '0;
    if (running) begin
      exp_phase[5] = (t == 0);                 // reset_odd
      exp_phase[4] = (t == 1);                 // compare_odd
      exp_phase[3] = (t >= 2 && t <= 7);       // transfer_odd
      exp_phase[2] = (t == 8);                 // reset_even
      exp_phase[1] = (t == 9);                 // compare_even
      exp_phase[0] = (t >= 10);                // transfer_even
    end
    exp_boost = running && (r < B);
    exp_valid = running && (t == 5) && (r >= W + LATENCY);
    if (!running) exp_code = '0;

    phase = {reset_odd, compare_odd, transfer_odd, reset_even, compare_even, transfer_even};

    check(pd_analog === !running, $sformatf("pd_analog %b", pd_analog));
    check(boost === exp_boost, $sformatf("boost %b expected %b", boost, exp_boost));
    check(phase === exp_phase, $sformatf("phases %b expected %b (tick %0d)", phase, exp_phase, t));
    check(track_in === exp_phase[0], $sformatf("track_in %b", track_in));
    // Phases never overlap: exactly one while running, none in power-down.
    check(running ? (phase != 0 && (phase & (phase - 6'd1)) == 0) : (phase === 6'd0),
          $sformatf("phase overlap %b", phase));
    check(!(compare_odd && transfer_odd) && !(compare_even && transfer_even),
          "compare and transfer of one slice both high");

    check(valid === exp_valid, $sformatf("valid %b expected %b (tick %0d)", valid, exp_valid, t));
    if (valid === 1'b1) check(prev_valid === 1'b0, "valid high for more than one tick");
    prev_valid = valid;

    if (exp_valid) begin
      exp_code = model_code[sample_vector[sample_of(r - LATENCY) % DEPTH]];
      codes++;
    end
    check(code === exp_code, $sformatf("code %0d expected %0d%s", code, exp_code,
                                       exp_valid ? " (new code)" : " (held code)"));
  end

endmodule


module sequencer_tb;

  localparam realtime T_CLK = 62.5;  // 16 MHz

  logic clk = 1'b0;
  logic pd  = 1'b1;

  always #(T_CLK / 2) clk = ~clk;

  sequencer_lane #(.W(48),  .B(16)) lane48  (.clk(clk), .pd(pd));
  sequencer_lane #(.W(20),  .B(5))  lane20  (.clk(clk), .pd(pd));
  sequencer_lane #(.W(100), .B(0))  lane100 (.clk(clk), .pd(pd));
  sequencer_lane #(.W(80),  .B(32)) lane80  (.clk(clk), .pd(pd));

  // A bench without its vectors checks nothing, so it counts as failed.
  function automatic int unloaded();
    return (lane48.vectors == 0) + (lane20.vectors == 0) + (lane100.vectors == 0) + (lane80.vectors == 0);
  endfunction

  // Wait for n rising edges, then move to the middle of a tick plus an offset.
  task automatic ticks(input int n, input realtime offset);
    repeat (n) @(posedge clk);
    #(offset);
  endtask

  initial begin : scenario
    int c;
    // Release between edges, run until 300 codes were checked on lane48.
    ticks(15, 17.3);
    pd = 1'b0;
    wait (lane48.codes >= 300);

    // Power down in the middle of a tick, stay down, release again.
    ticks(7, 23.0);
    pd = 1'b1;
    ticks(10, 40.0);
    pd = 1'b0;
    c = lane48.codes;
    wait (lane48.codes >= c + 40);

    // A glitch of pd shorter than a tick restarts the whole count.
    ticks(3, 5.0);
    pd = 1'b1;
    #(7.0);
    pd = 1'b0;
    c = lane48.codes;
    wait (lane48.codes >= c + 20);
    ticks(20, 1.0);

    $display("codes checked: W=48 %0d, W=20 %0d, W=100 %0d, W=80 %0d",
             lane48.codes, lane20.codes, lane100.codes, lane80.codes);
    $display("checks = %0d", lane48.checks + lane20.checks + lane100.checks + lane80.checks);
    $display("failures = %0d",
             lane48.failures + lane20.failures + lane100.failures + lane80.failures + unloaded());
    $finish(0);
  end

  // watchdog
  initial begin
    #(2_000_000.0);
    $display("FAIL: time-out");
    $display("checks = %0d", lane48.checks + lane20.checks + lane100.checks + lane80.checks);
    $display("failures = %0d",
             lane48.failures + lane20.failures + lane100.failures + lane80.failures + unloaded() + 1);
    $finish(0);
  end

endmodule
