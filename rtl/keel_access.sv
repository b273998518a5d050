// ============================================================================
// keel_access.sv         Access input registers and write lock
// ============================================================================

module keel_access (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ce,
  input  logic       we,
  input  logic [5:0] addr,
  input  logic [3:0] din,
  input  logic       ready,
  input  logic       mode,
  output logic       rd,
  output logic       wr,
  output logic [3:0] row,
  output logic [1:0] col,
  output logic [3:0] dq,
  output logic       aclk
);

  // Writes need functional mode, so the signature survives until it is read
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row <= '0;
      col <= '0;
      dq  <= '0;
      rd  <= 1'b0;
      wr  <= 1'b0;
    end else begin
      row <= addr[5:2];
      col <= addr[1:0];
      dq  <= din;
      rd  <= ce & ~we & ready;
      wr  <= ce & we & ready & mode;
    end
  end

  // Access clock
  // The clock leaf of these registers also launches the analog timing, so
  // the window and the decoded address share one clock tree. The enable
  // moves on the falling edge, so no rising edge is ever cut short, and
  // reset holds aclk low whatever the clock does. The enable samples rst_n
  // itself, which needs no tie cell.
  logic aclk_run;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      aclk_run <= 1'b0;
    else
      aclk_run <= rst_n;
  end

  assign aclk = clk & aclk_run;

endmodule
