// ---------------------------------------------------------------------------
// qpll_lock_detect.sv: window counts, lock and loss of lock
// ---------------------------------------------------------------------------
module qpll_lock_detect
  import qpll_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        count_pending,
  input  logic        count_done,
  input  logic [10:0] count,
  output logic        bound,
  output logic        locked,
  output logic        lost
);

  logic               active;
  logic               discard;
  logic [4:0]         cycle;
  logic [2:0]         windows;
  logic signed [7:0]  history [LOCK_WINDOWS];
  logic signed [2:0]  accumulated;   // within 3 counts while locked

  // ---------------------------------------------------------------- window sums
  // A window over 128 counts puts the four-window sum and the drift above
  // zero whatever the other windows hold, since each adds at least -32, so
  // its difference is held at 97 and fits in eight bits.
  logic signed [7:0] difference;
  logic signed [9:0] last_four;
  logic signed [9:0] drift;

  assign difference = count > 11'd128 ? 8'sd97 : $signed(count[7:0] - 8'd32);
  assign last_four  = 10'(difference) + 10'(history[0]) + 10'(history[1]) + 10'(history[2]);
  assign drift      = 10'(accumulated) + 10'(difference);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      active      <= 1'b0;
      discard     <= 1'b1;
      cycle       <= '0;
      windows     <= '0;
      accumulated <= '0;
      bound       <= 1'b0;
      locked      <= 1'b0;
      lost        <= 1'b0;
      for (int i = 0; i < LOCK_WINDOWS; i++) history[i] <= '0;
    end else if (!enable) begin
      active  <= 1'b0;
      discard <= 1'b1;
      windows <= '0;
      bound   <= 1'b0;
      locked  <= 1'b0;
      lost    <= 1'b0;
    end else begin
      bound <= 1'b0;
      lost  <= 1'b0;

      // a bound every 32 cycles, the first one opening
      cycle <= cycle + 5'd1;
      if (!active || cycle == LOCK_WINDOW - 1) begin
        active <= 1'b1;
        cycle  <= '0;
        bound  <= 1'b1;
      end

      // A window whose count has not come back by the next bound is lost,
      // and the count after it spans more than one window.
      if (active && cycle == LOCK_WINDOW - 1 && count_pending) begin
        discard <= 1'b1;
        windows <= '0;
        if (locked) begin
          locked <= 1'b0;
          lost   <= 1'b1;
        end
      end else if (count_done) begin
        if (discard) begin
          discard <= 1'b0;
        end else begin
          history[0] <= difference;
          for (int i = 1; i < LOCK_WINDOWS; i++) history[i] <= history[i - 1];
          if (windows != LOCK_WINDOWS) windows <= windows + 3'd1;

          // lock needs exactly zero over four windows; loss at 4 counts either way
          if (!locked) begin
            if (windows >= LOCK_WINDOWS - 1 && last_four == 0) begin
              locked      <= 1'b1;
              accumulated <= '0;
            end
          end else if (drift >= UNLOCK_COUNT || drift <= -UNLOCK_COUNT) begin
            locked  <= 1'b0;
            lost    <= 1'b1;
            windows <= '0;
          end else begin
            accumulated <= 3'(drift);
          end
        end
      end
    end

endmodule
