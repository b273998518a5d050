// ============================================================================
// keel_logic_tb.sv       Self-checking cycle-model testbench for keel_logic
// ============================================================================

`timescale 1ns/1ps

module keel_logic_tb;

  localparam real PERIOD      = 10.0;
  localparam int  RANDOM_RUNS = 20000;
  localparam int  MAX_REPORTS = 30;

  // State numbering of the model
  localparam int S_OFF = 0, S_DOWN = 1, S_RELEASE = 2, S_RAMP = 3, S_FULL = 4, S_READY = 5;

  // Sequencer outputs per state: {soft_en, main_en, clamp, clear, ready}
  function automatic logic [4:0] sequencer_outputs(input int state);
    case (state)
      S_DOWN:  sequencer_outputs = 5'b00110;
      S_RAMP:  sequencer_outputs = 5'b10000;
      S_FULL:  sequencer_outputs = 5'b11000;
      S_READY: sequencer_outputs = 5'b11001;
      default: sequencer_outputs = 5'b00000;
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       wake = 1'b0;
  logic       func = 1'b0;
  logic       ce = 1'b0;
  logic       we = 1'b0;
  logic [5:0] addr = '0;
  logic [3:0] din = '0;

  wire        soft_en, main_en, clamp, clear, ready, mode, rd, wr, aclk;
  wire  [3:0] row, dq;
  wire  [1:0] col;

  keel_logic dut (
    .clk, .rst_n, .wake, .func, .ce, .we, .addr, .din,
    .soft_en, .main_en, .clamp, .clear, .ready, .mode,
    .rd, .wr, .row, .col, .dq, .aclk
  );

  always #(PERIOD / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------

  int failures = 0;
  int checks = 0;
  int seed = 32'h4b45454c;

  int resets_in_state [0:5] = '{0, 0, 0, 0, 0, 0};
  int resets_ready_mode_high = 0;
  int writes_dropped_not_ready = 0;
  int writes_dropped_mode_low = 0;
  int writes_passed = 0;
  int wakes_completed = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("logic_tb: FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  function automatic int pick(input int range);
    pick = $unsigned($random(seed)) % range;
  endfunction

  // --------------------------------------------------------------------------
  // Cycle model
  // --------------------------------------------------------------------------

  int         model_state = S_OFF;
  logic       model_mode = 1'b0;
  logic       model_rd = 1'b0;
  logic       model_wr = 1'b0;
  logic [3:0] model_row = '0;
  logic [1:0] model_col = '0;
  logic [3:0] model_dq = '0;

  logic       write_locked = 1'b0;

  // aclk runs from the first falling edge after reset is released
  logic       model_aclk_run = 1'b0;

  always @(negedge clk)
    if (rst_n === 1'b1)
      model_aclk_run <= 1'b1;

  function automatic logic model_ready();
    logic [4:0] outputs;
    outputs = sequencer_outputs(model_state);
    model_ready = outputs[0];
  endfunction

  task automatic model_reset();
    model_aclk_run = 1'b0;
    model_state = S_OFF;
    model_mode  = 1'b0;
    model_rd    = 1'b0;
    model_wr    = 1'b0;
    model_row   = '0;
    model_col   = '0;
    model_dq    = '0;
  endtask

  // One rising edge, from the inputs and model values ahead of the edge
  task automatic model_edge();
    int next_state;

    write_locked = 1'b0;
    if (rst_n !== 1'b1) begin
      model_reset();
      return;
    end

    // Access registers and write lock
    write_locked = ce && we && !(model_ready() && model_mode);
    if (ce && we) begin
      if (!model_ready())
        writes_dropped_not_ready++;
      else if (!model_mode)
        writes_dropped_mode_low++;
      else
        writes_passed++;
    end
    model_rd  = ce && !we && model_ready();
    model_wr  = ce && we && model_ready() && model_mode;
    model_row = addr[5:2];
    model_col = addr[1:0];
    model_dq  = din;

    // Sequencer
    case (model_state)
      S_OFF:     next_state = S_DOWN;
      S_DOWN:    next_state = wake ? S_RELEASE : S_DOWN;
      S_RELEASE: next_state = S_RAMP;
      S_RAMP:    next_state = S_FULL;
      S_FULL:    next_state = S_READY;
      default:   next_state = wake ? S_READY : S_OFF;
    endcase

    if (next_state == S_DOWN)
      model_mode = 1'b0;
    else if (model_state == S_READY && func)
      model_mode = 1'b1;

    if (next_state == S_READY && model_state == S_FULL)
      wakes_completed++;
    model_state = next_state;
  endtask

  // --------------------------------------------------------------------------
  // Output comparison
  // --------------------------------------------------------------------------

  task automatic expect_bit(input string name, input logic actual, input logic expected);
    checks++;
    if (actual !== expected)
      fail($sformatf("%s is %b, model %b (model state %0d)", name, actual, expected, model_state));
  endtask

  task automatic expect_bus(input string name, input logic [3:0] actual, input logic [3:0] expected);
    checks++;
    if (actual !== expected)
      fail($sformatf("%s is %b, model %b", name, actual, expected));
  endtask

  task automatic compare_outputs();
    logic [4:0] sequencer;
    sequencer = sequencer_outputs(model_state);
    expect_bit("soft_en", soft_en, sequencer[4]);
    expect_bit("main_en", main_en, sequencer[3]);
    expect_bit("clamp",   clamp,   sequencer[2]);
    expect_bit("clear",   clear,   sequencer[1]);
    expect_bit("ready",   ready,   sequencer[0]);
    expect_bit("mode",    mode,    model_mode);
    expect_bit("rd",      rd,      model_rd);
    expect_bit("wr",      wr,      model_wr);
    expect_bus("row",     row,     model_row);
    expect_bus("col",     {2'b00, col}, {2'b00, model_col});
    expect_bus("dq",      dq,      model_dq);
    expect_bit("aclk",    aclk,    clk & model_aclk_run);
  endtask

  // --------------------------------------------------------------------------
  // Header and clamp separation
  // --------------------------------------------------------------------------

  // Checked in time rather than per sample, so a clamp that rises less than
  // one clock period after the header fell is caught even across a reset.
  // Each check waits 1 ps so that every change of the same edge has landed.
  localparam real SETTLE = 0.001;

  wire header = soft_en | main_en;
  wire clamps = clamp | clear;

  realtime header_off_at = -1.0e9;
  realtime clamps_off_at = -1.0e9;
  realtime header_on_at;
  realtime clamps_on_at;

  always @(negedge header) header_off_at = $realtime;
  always @(negedge clamps) clamps_off_at = $realtime;

  always @(header or clamps) begin
    #(SETTLE);
    checks++;
    if (header === 1'b1 && clamps === 1'b1)
      fail("header and clamps are on together");
  end

  always @(posedge clamps) begin
    clamps_on_at = $realtime;
    #(SETTLE);
    checks++;
    if (clamps_on_at - header_off_at < PERIOD - SETTLE)
      fail($sformatf("clamps on %0.2f ns after the header went off",
                     clamps_on_at - header_off_at));
  end

  always @(posedge header) begin
    header_on_at = $realtime;
    #(SETTLE);
    checks++;
    if (header_on_at - clamps_off_at < PERIOD - SETTLE)
      fail($sformatf("header on %0.2f ns after the clamps went off",
                     header_on_at - clamps_off_at));
  end

  // --------------------------------------------------------------------------
  // Stimulus steps
  // --------------------------------------------------------------------------

  // Inputs change only at the falling edge, so the model sees what the flops see
  task automatic drive(input logic wake_in, input logic func_in, input logic ce_in,
                       input logic we_in, input logic [5:0] addr_in, input logic [3:0] din_in);
    wake = wake_in;
    func = func_in;
    ce   = ce_in;
    we   = we_in;
    addr = addr_in;
    din  = din_in;
  endtask

  task automatic clock_edge();
    @(posedge clk);
    model_edge();
    #1 compare_outputs();
    if (write_locked) begin
      checks++;
      if (wr !== 1'b0)
        fail("write before ready or with mode low was not dropped");
    end
    @(negedge clk);
  endtask

  // rst_n is asserted inside the low phase and held across at least one
  // rising edge, then released inside a later low phase.
  task automatic reset_pulse(input int edges, input real assert_after, input real release_after);
    #(assert_after);
    resets_in_state[model_state]++;
    if (model_state == S_READY && model_mode)
      resets_ready_mode_high++;
    rst_n = 1'b0;
    model_reset();
    #0.1 compare_outputs();
    repeat (edges) clock_edge();
    #(release_after);
    rst_n = 1'b1;
    #0.1 compare_outputs();
    clock_edge();
  endtask

  task automatic idle(input int edges);
    repeat (edges) clock_edge();
  endtask

  task automatic wake_to(input int state);
    int guard;
    guard = 0;
    wake = 1'b1;
    while (model_state != state && guard < 12) begin
      clock_edge();
      guard++;
    end
    if (model_state != state)
      fail($sformatf("model did not reach state %0d", state));
  endtask

  // --------------------------------------------------------------------------
  // Directed sequence
  // --------------------------------------------------------------------------

  task automatic directed();
    int target;

    // Power-on reset and first wake
    drive(1'b0, 1'b0, 1'b0, 1'b0, 6'd0, 4'd0);
    @(negedge clk);
    #0.1 compare_outputs();
    idle(2);
    #2 rst_n = 1'b1;
    idle(3);
    wake_to(S_RAMP);

    // Accesses before ready
    drive(1'b1, 1'b0, 1'b1, 1'b1, 6'd21, 4'hA);
    clock_edge();
    drive(1'b1, 1'b0, 1'b1, 1'b0, 6'd22, 4'h5);
    clock_edge();
    wake_to(S_READY);

    // Signature mode: reads pass, writes are dropped
    drive(1'b1, 1'b0, 1'b1, 1'b0, 6'd0, 4'h0);
    idle(2);
    drive(1'b1, 1'b0, 1'b1, 1'b1, 6'd63, 4'hF);
    idle(2);

    // Functional mode: writes pass
    drive(1'b1, 1'b1, 1'b0, 1'b0, 6'd5, 4'h3);
    clock_edge();
    drive(1'b1, 1'b0, 1'b1, 1'b1, 6'd9, 4'hC);
    idle(2);

    // One-cycle wake drop clears mode through DOWN
    drive(1'b0, 1'b0, 1'b0, 1'b0, 6'd0, 4'h0);
    clock_edge();
    drive(1'b1, 1'b0, 1'b1, 1'b1, 6'd1, 4'h1);
    wake_to(S_READY);
    idle(2);

    // Long power-down
    drive(1'b0, 1'b1, 1'b1, 1'b1, 6'd2, 4'h2);
    idle(6);

    // Reset in every state
    for (target = S_OFF; target <= S_READY; target++) begin
      drive(1'b0, 1'b0, 1'b0, 1'b0, 6'd0, 4'h0);
      reset_pulse(1, 1.0, 1.0);
      if (target == S_OFF) begin
        wake_to(S_READY);
        wake = 1'b0;
        clock_edge();
      end else begin
        wake_to(target);
      end
      reset_pulse(1 + target % 2, 0.5 + 0.6 * target, 4.0 - 0.5 * target);
    end

    // Reset in READY with mode high
    drive(1'b1, 1'b1, 1'b0, 1'b0, 6'd0, 4'h0);
    wake_to(S_READY);
    idle(2);
    reset_pulse(2, 2.5, 3.5);
  endtask

  // --------------------------------------------------------------------------
  // Random sequence
  // --------------------------------------------------------------------------

  task automatic random_run(input int cycles);
    int cycle;
    logic wake_next;

    wake_next = 1'b1;
    for (cycle = 0; cycle < cycles; cycle++) begin
      // wake toggles rarely so most wakes reach READY
      if (pick(16) == 0)
        wake_next = ~wake_next;
      drive(wake_next, pick(8) == 0, pick(2), pick(2), 6'(pick(64)), 4'(pick(16)));

      if (pick(200) == 0)
        reset_pulse(1 + pick(3), 0.2 + 0.1 * pick(40), 0.2 + 0.1 * pick(40));
      else
        clock_edge();
    end
  endtask

  // --------------------------------------------------------------------------
  // Coverage and result
  // --------------------------------------------------------------------------

  task automatic require(input string what, input int count);
    checks++;
    if (count == 0)
      fail($sformatf("coverage: no %s", what));
  endtask

  initial begin
    directed();
    random_run(RANDOM_RUNS);

    require("reset in OFF",                resets_in_state[S_OFF]);
    require("reset in DOWN",               resets_in_state[S_DOWN]);
    require("reset in RELEASE",            resets_in_state[S_RELEASE]);
    require("reset in RAMP",               resets_in_state[S_RAMP]);
    require("reset in FULL",               resets_in_state[S_FULL]);
    require("reset in READY",              resets_in_state[S_READY]);
    require("reset in READY with mode high", resets_ready_mode_high);
    require("write dropped before ready",  writes_dropped_not_ready);
    require("write dropped with mode low", writes_dropped_mode_low);
    require("write in functional mode",    writes_passed);
    require("completed wake",              wakes_completed);

    $display("logic_tb: resets per state %0d %0d %0d %0d %0d %0d, in READY with mode high %0d",
             resets_in_state[0], resets_in_state[1], resets_in_state[2],
             resets_in_state[3], resets_in_state[4], resets_in_state[5], resets_ready_mode_high);
    $display("logic_tb: writes dropped before ready %0d, with mode low %0d, passed %0d, wakes %0d",
             writes_dropped_not_ready, writes_dropped_mode_low, writes_passed, wakes_completed);
    $display("logic_tb: checks = %0d", checks);
    $display("logic_tb: failures = %0d", failures);
    $display("logic_tb: done");
    $finish;
  end

  initial begin
    #(PERIOD * (RANDOM_RUNS * 2 + 10000));
    $display("logic_tb: watchdog expired");
    $finish;
  end

endmodule
