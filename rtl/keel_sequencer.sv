// ============================================================================
// keel_sequencer.sv      Wake and mode sequencer
// ============================================================================

module keel_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic wake,
  input  logic func,
  output logic soft_en,
  output logic main_en,
  output logic clamp,
  output logic clear,
  output logic ready,
  output logic mode
);

  // The state bits are {ready, main_en, soft_en, clamp, released}, so every
  // analog enable is a flop output with no decode behind it. The released
  // bit only tells RELEASE apart from OFF.
  typedef enum logic [4:0] {
    OFF     = 5'b00000,
    DOWN    = 5'b00010,
    RELEASE = 5'b00001,
    RAMP    = 5'b00100,
    FULL    = 5'b01100,
    READY   = 5'b11100
  } state_t;

  (* fsm_encoding = "none" *) state_t state;
  state_t                           next;

  // Next state
  always_comb begin
    case (state)
      OFF:     next = DOWN;
      DOWN:    if (wake) next = RELEASE; else next = DOWN;
      RELEASE: next = RAMP;
      RAMP:    next = FULL;
      FULL:    next = READY;
      READY:   if (wake) next = READY;   else next = OFF;
      default: next = OFF;
    endcase
  end

  // State and output flops
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      clear <= 1'b0;
    end else begin
      state <= next;
      clear <= (next == DOWN);
    end
  end

  assign {ready, main_en, soft_en, clamp} = state[4:1];

  // Mode
  // mode is cleared by the edge that enters DOWN, so it is low for the
  // whole power-down and after every wake.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      mode <= 1'b0;
    else if (next == DOWN)
      mode <= 1'b0;
    else if (state == READY && func)
      mode <= 1'b1;
  end

endmodule
