// ============================================================================
// keel_logic_gl_tb.sv    Gate-level reset and wake test of keel_logic
// ============================================================================

`timescale 1ns/1ps

module keel_logic_gl_tb;

  localparam real PERIOD  = 10.0;
  localparam int  OUTPUTS = 19;

  logic       clk = 1'bx;
  logic       rst_n = 1'b0;
  logic       wake = 1'bx;
  logic       func = 1'bx;
  logic       ce = 1'bx;
  logic       we = 1'bx;
  logic [5:0] addr = 'x;
  logic [3:0] din = 'x;

  wire        soft_en, main_en, clamp, clear, ready, mode, rd, wr, aclk;
  wire  [3:0] row, dq;
  wire  [1:0] col;

  keel_logic dut (
    .clk, .rst_n, .wake, .func, .ce, .we, .addr, .din,
    .soft_en, .main_en, .clamp, .clear, .ready, .mode,
    .rd, .wr, .row, .col, .dq, .aclk
  );

  wire [OUTPUTS-1:0] outputs = {soft_en, main_en, clamp, clear, ready, mode, rd, wr,
                                row, col, dq, aclk};

  // --------------------------------------------------------------------------
  // Unknown tracking
  // --------------------------------------------------------------------------

  // Each output bit is counted once, however often it is unknown
  logic [OUTPUTS-1:0] unknown = '0;
  int samples = 0;
  int seed = 32'h6b65656c;

  task automatic sample(input string phase);
    int bit_index;
    samples++;
    for (bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        if (!unknown[bit_index])
          $display("logic_gl_tb: outputs %b during %s at %0.1f ns",
                   outputs, phase, $realtime);
        unknown[bit_index] = 1'b1;
      end
    end
  endtask

  function automatic int unknown_count();
    int bit_index;
    unknown_count = 0;
    for (bit_index = 0; bit_index < OUTPUTS; bit_index++)
      unknown_count += unknown[bit_index];
  endfunction

  function automatic logic random_bit();
    random_bit = $random(seed);
  endfunction

  task automatic randomize_access();
    ce   = random_bit();
    we   = random_bit();
    addr = $random(seed);
    din  = $random(seed);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  int cycle;
  int ready_edges = -1;
  int wake_edge = -1;
  int mode_seen = 0;

  initial begin
    // Reset with every other input unknown, clock included
    #(2 * PERIOD);
    sample("reset with unknown inputs");

    // Reset with a running clock and random inputs
    clk = 1'b0;
    for (cycle = 0; cycle < 4; cycle++) begin
      wake = random_bit();
      func = random_bit();
      randomize_access();
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      sample("reset with random inputs");
    end

    // Release inside the low phase, then wake to READY and take functional mode
    wake = 1'b0;
    func = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    #(PERIOD / 4);
    for (cycle = 0; cycle < 24; cycle++) begin
      if (cycle == 3) begin
        wake = 1'b1;
        wake_edge = cycle;
      end
      func = (cycle >= 12);
      randomize_access();
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 4) sample("wake");
      if (ready === 1'b1 && ready_edges < 0)
        ready_edges = cycle - wake_edge;
      if (mode === 1'b1)
        mode_seen++;
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 4) sample("wake");
    end

    $display("logic_gl_tb: samples = %0d", samples);
    $display("logic_gl_tb: ready_edges = %0d", ready_edges);
    $display("logic_gl_tb: mode_cycles = %0d", mode_seen);
    $display("logic_gl_tb: unknown_outputs = %0d", unknown_count());
    $display("logic_gl_tb: done");
    $finish;
  end

  initial begin
    #(PERIOD * 1000);
    $display("logic_gl_tb: watchdog expired");
    $finish;
  end

endmodule
