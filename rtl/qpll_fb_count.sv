// ---------------------------------------------------------------------------
// qpll_fb_count.sv: fb edges between window bounds, handed to ref
// ---------------------------------------------------------------------------
module qpll_fb_count (
  input  logic        ref_clock,
  input  logic        fb,
  input  logic        reset_n,
  input  logic        bound,
  output logic        pending,
  output logic        done,
  output logic [10:0] count
);

  // ---------------------------------------------------------------- ref side
  logic mark_request;
  logic mark;
  logic ready_sync;
  logic ready_seen;

  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) mark_request <= 1'b0;
    else if (bound) mark_request <= ~mark_request;

  // Bounds move to ref's falling edge, half a period away from the fb edges
  // that a locked loop puts on ref's rising edge.
  always_ff @(negedge ref_clock or negedge reset_n)
    if (!reset_n) mark <= 1'b0;
    else          mark <= mark_request;

  // ---------------------------------------------------------------- fb side
  logic        mark_sync;
  logic        mark_seen;
  logic [10:0] running;
  logic [10:0] held;

  qpll_sync mark_synchroniser (.clock(fb), .reset_n(reset_n), .d(mark), .q(mark_sync));

  // The fb flops leave reset asynchronously to fb. Only the free counter can
  // catch the release, and the first window after any gap is discarded.
  always_ff @(posedge fb or negedge reset_n)
    if (!reset_n) begin
      mark_seen <= 1'b0;
      running   <= '0;
      held      <= '0;
    end else begin
      mark_seen <= mark_sync;
      if (mark_sync != mark_seen) begin
        held    <= running + 11'd1;
        running <= '0;
      end else begin
        running <= running + 11'd1;
      end
    end

  // ---------------------------------------------------------------- back to ref
  // held changes with mark_seen and then stands until the next bound, so
  // the ref side reads it directly while done is high.
  qpll_sync ready_synchroniser (.clock(ref_clock), .reset_n(reset_n), .d(mark_seen), .q(ready_sync));

  always_ff @(posedge ref_clock or negedge reset_n)
    if (!reset_n) begin
      ready_seen <= 1'b0;
      done       <= 1'b0;
    end else begin
      ready_seen <= ready_sync;
      done       <= ready_sync != ready_seen;
    end

  assign count = held;

  assign pending = mark_request != ready_sync;

endmodule
