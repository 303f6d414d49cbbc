// ---------------------------------------------------------------------------
// qpll_sync.sv: two-flop synchroniser
// ---------------------------------------------------------------------------
module qpll_sync (
  input  logic clock,
  input  logic reset_n,
  input  logic d,
  output logic q
);

  logic meta;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      meta <= 1'b0;
      q    <= 1'b0;
    end else begin
      meta <= d;
      q    <= meta;
    end

endmodule
