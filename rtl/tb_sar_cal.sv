// ==========================================================================
// tb_sar_cal.sv  sar_cal self-checking bench and reset test
// ==========================================================================

`timescale 1ns / 1ps

module tb_sar_cal;

  localparam real PERIOD      = 1000.0;  // 1 MHz strobe
  localparam int  SETTLE      = 8;       // rising edges before the filter has settled
  localparam int  START_EDGE  = 2;       // falling edge that loads 32 after release
  localparam int  FIRST_EDGE  = 10;      // falling edge of the first decision after release
  localparam int  DONE_EDGE   = 50;      // falling edge of the sixth decision
  localparam int  FREEZE      = 20;      // periods checked after done
  localparam int  SHOW_LIMIT  = 20;      // failures printed in full

  // comparator timing cases
  localparam int  PROMPT      = 0;       // 0.3 ns after the rising edge
  localparam int  JITTER      = 1;       // up to 40 ns, with glitches before it settles
  localparam int  LATE        = 2;       // up to 480 ns, just ahead of the falling edge

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp   = 1'b0;
  logic [5:0] code;
  logic       done;

  int  failures        = 0;
  int  unknown_outputs = 0;
  int  checks          = 0;
  bit  armed           = 1'b0;
  int  seed            = 20411;

  int  target          = 0;
  int  timing          = PROMPT;
  bit  scramble        = 1'b0;
  int  since_change    = 0;

  sar_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .done(done));

  always #(PERIOD / 2.0) clk = ~clk;

  // ------------------------------------------------------------
  // ---- Filter and comparator model ----
  // ------------------------------------------------------------

  // Sign chain: a code at or below the target leaves f0 above the tone, the
  // band-pass sits above vcm at the strobe and cmp = 1 keeps the trial bit.
  // Until eight rising edges have passed since the last code change the
  // filter is still settling, and the decision is random.

  always @(code) since_change = 0;

  function automatic real uniform(input real low, input real high);
    int unsigned draw;
    draw = $random(seed);
    return low + (high - low) * (draw % 10000) / 10000.0;
  endfunction

  always @(posedge clk) begin : comparator
    logic decision;
    real  delay;
    since_change = since_change + 1;
    if (scramble || since_change < SETTLE || $isunknown(code))
      decision = $random(seed) & 1;
    else
      decision = (code <= target);

    case (timing)
      PROMPT: delay = 0.3;
      JITTER: delay = uniform(0.1, 40.0);
      default: delay = uniform(0.1, 480.0);
    endcase

    if (timing == JITTER) begin
      cmp <= #(uniform(0.0, delay)) ~decision;
      cmp <= #(uniform(0.0, delay)) decision;
      cmp <= #(uniform(0.0, delay)) ~decision;
    end
    cmp <= #(delay) decision;
  end

  // ------------------------------------------------------------
  // ---- Unknown outputs ----
  // ------------------------------------------------------------

  // Icarus 13 reports a concatenation of known bits as unknown, so each
  // output is tested on its own.
  always @(code or done or posedge clk or negedge clk)
    if (armed && ($isunknown(code) || $isunknown(done)))
      unknown_outputs = unknown_outputs + 1;

  // ------------------------------------------------------------
  // ---- Checks ----
  // ------------------------------------------------------------

  function automatic logic [5:0] expected_code(input int goal, input int decisions);
    logic [5:0] kept;
    logic [5:0] next_trial;
    if (decisions == 0)
      return 6'b100000;
    kept       = 6'(goal) & (6'b111111 << (6 - decisions));
    next_trial = (decisions < 6) ? 6'(1 << (5 - decisions)) : 6'b000000;
    return kept | next_trial;
  endfunction

  task automatic check(input logic [5:0] want_code, input logic want_done, input string where);
    checks = checks + 1;
    if (code !== want_code || done !== want_done) begin
      failures = failures + 1;
      if (failures <= SHOW_LIMIT)
        $display("FAIL %s: target %0d, code %0d (want %0d), done %b (want %b) at %0t",
                 where, target, code, want_code, done, want_done, $time);
    end
  endtask

  // Reset asserted at the current time, away from the edges, for hold_ns.
  task automatic pulse_reset(input real hold_ns);
    rst_n = 1'b0;
    #1;
    armed = 1'b1;
    check(6'd63, 1'b0, "reset asserted");
    #(hold_ns - 1.0);
    check(6'd63, 1'b0, "reset held");
    rst_n = 1'b1;
  endtask

  // Follows the search from the release that has just happened, for at
  // most last_edge falling edges, and checks every edge against the
  // reference sequence.
  task automatic follow(input int goal, input int last_edge);
    int edge_count;
    int decisions;
    for (edge_count = 1; edge_count <= last_edge; edge_count++) begin
      @(negedge clk);
      #1;
      decisions = (edge_count < FIRST_EDGE) ? 0 : (edge_count - FIRST_EDGE) / SETTLE + 1;
      if (decisions > 6)
        decisions = 6;
      if (edge_count < START_EDGE)
        check(6'd63, 1'b0, "synchroniser");
      else
        check(expected_code(goal, decisions), edge_count >= DONE_EDGE, "search");
    end
  endtask

  // Releases reset at least 20 ns from a falling edge, runs the whole
  // search and then checks that the code stays frozen while cmp is random.
  task automatic search(input int goal, input int case_timing);
    target = goal;
    timing = case_timing;
    @(negedge clk);
    #(uniform(20.0, 480.0));
    pulse_reset(PERIOD * $floor(uniform(1.0, 4.0)) + uniform(0.0, 400.0));
    follow(goal, DONE_EDGE);

    scramble = 1'b1;
    repeat (FREEZE) begin
      @(negedge clk);
      #1;
      check(6'(goal), 1'b1, "frozen");
    end
    scramble = 1'b0;
  endtask

  // ------------------------------------------------------------
  // ---- Sequence ----
  // ------------------------------------------------------------

  initial begin : watchdog
    #(200.0e6);
    $fatal(1, "tb_sar_cal: time-out");
  end

  initial begin : sequence_main
    int goal;
    int case_timing;

    // outputs are unknown until the first reset
    repeat (3) @(posedge clk);
    #(PERIOD / 4.0);

    // every target with each comparator timing
    for (case_timing = PROMPT; case_timing <= LATE; case_timing++)
      for (goal = 0; goal < 64; goal++)
        search(goal, case_timing);

    // reset in the middle of a search, held for two periods
    target = 45;
    timing = JITTER;
    @(negedge clk);
    #(PERIOD / 3.0);
    pulse_reset(PERIOD);
    follow(45, 27);
    #(PERIOD * 0.37);
    target = 18;
    pulse_reset(2.0 * PERIOD + 130.0);
    follow(18, DONE_EDGE);

    // a reset shorter than a period restarts the search
    target = 37;
    @(negedge clk);
    #(PERIOD * 0.61);
    pulse_reset(PERIOD);
    follow(37, 35);
    #(PERIOD * 0.2);
    target = 9;
    pulse_reset(100.0);
    follow(9, DONE_EDGE);

    // reset after done clears done
    #(PERIOD * 0.45);
    pulse_reset(PERIOD / 2.0);
    target = 63;
    follow(63, DONE_EDGE);

    if (checks == 0)
      failures = failures + 1;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
