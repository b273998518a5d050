// ============================================================================
// keel_logic.sv          KEEL control logic top level
// ============================================================================

module keel_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wake,
  input  logic       func,
  input  logic       ce,
  input  logic       we,
  input  logic [5:0] addr,
  input  logic [3:0] din,
  output logic       soft_en,
  output logic       main_en,
  output logic       clamp,
  output logic       clear,
  output logic       ready,
  output logic       mode,
  output logic       rd,
  output logic       wr,
  output logic [3:0] row,
  output logic [1:0] col,
  output logic [3:0] dq,
  output logic       aclk
);

  keel_sequencer sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .wake    (wake),
    .func    (func),
    .soft_en (soft_en),
    .main_en (main_en),
    .clamp   (clamp),
    .clear   (clear),
    .ready   (ready),
    .mode    (mode)
  );

  keel_access access (
    .clk   (clk),
    .rst_n (rst_n),
    .ce    (ce),
    .we    (we),
    .addr  (addr),
    .din   (din),
    .ready (ready),
    .mode  (mode),
    .rd    (rd),
    .wr    (wr),
    .row   (row),
    .col   (col),
    .dq    (dq),
    .aclk  (aclk)
  );

endmodule
