// ---------------------------------------------------------------------------
// qpll_gain_trim.sv: two tap counts and the pump code
// ---------------------------------------------------------------------------
module qpll_gain_trim
  import qpll_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic [4:0]  n_lock,
  input  logic [7:0]  gain_k,
  input  logic        count_done,
  input  logic [10:0] count,
  output logic        bound,
  output logic        trimming,
  output logic        high_tap,
  output logic [10:0] count_low,
  output logic [10:0] count_high,
  output logic [5:0]  code,
  output logic        done,
  output logic        fail,
  output logic [3:0]  cause
);

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, WAIT, DIVIDE, FINISHED} phase_t;

  phase_t       phase;
  logic [8:0]   cycle;
  logic         opened;
  logic [3:0]   step;
  logic [11:0]  partial;
  logic [8:0]   quotient;

  // ---------------------------------------------------------------- code arithmetic
  // code = round(K N / d) = floor((2 K N + d) / (2 d)), never clipped
  logic signed [11:0] difference;
  logic        [12:0] gain_n;
  logic        [13:0] dividend;
  logic        [12:0] divisor;
  logic        [12:0] shifted;

  assign difference = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
  assign gain_n     = gain_k * n_lock;
  assign dividend   = {gain_n, 1'b0} + 14'(difference);
  assign divisor    = {difference, 1'b0};
  assign shifted    = {partial, quotient[8]};
  assign code       = quotient[5:0];

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase      <= IDLE;
      cycle      <= '0;
      opened     <= 1'b0;
      step       <= '0;
      bound      <= 1'b0;
      trimming   <= 1'b0;
      high_tap   <= 1'b0;
      count_low  <= '0;
      count_high <= '0;
      partial    <= '0;
      quotient   <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
      cause      <= CAUSE_NONE;
    end else if (!enable) begin
      phase    <= IDLE;
      bound    <= 1'b0;
      trimming <= 1'b0;
      done     <= 1'b0;
    end else begin
      bound <= 1'b0;
      done  <= 1'b0;
      case (phase)

        IDLE: begin
          phase    <= SETTLE;
          cycle    <= '0;
          trimming <= 1'b1;
          high_tap <= 1'b0;
          fail     <= 1'b0;
          cause    <= CAUSE_NONE;
        end

        // tap and N = 8 settle, then the window opens
        SETTLE: begin
          cycle <= cycle + 9'd1;
          if (cycle == TRIM_SETTLE - 1) begin
            phase  <= COUNT;
            cycle  <= '0;
            bound  <= 1'b1;
            opened <= 1'b0;
          end
        end

        // The opening bound returns the count of the idle gap, which only
        // shows that fb runs. A window that was never opened fails.
        COUNT: begin
          cycle <= cycle + 9'd1;
          if (count_done) opened <= 1'b1;
          if (cycle == TRIM_WINDOW - 1) begin
            cycle <= '0;
            if (opened || count_done) begin
              phase <= WAIT;
              bound <= 1'b1;
            end else begin
              phase <= FINISHED;
              done  <= 1'b1;
              fail  <= 1'b1;
              cause <= CAUSE_COUNT;
            end
          end
        end

        WAIT: begin
          cycle <= cycle + 9'd1;
          if (count_done) begin
            cycle <= '0;
            if (!high_tap) begin
              count_low <= count;
              high_tap  <= 1'b1;
              phase     <= SETTLE;
            end else begin
              count_high <= count;
              trimming   <= 1'b0;
              phase      <= DIVIDE;
              step       <= '0;
            end
          end else if (cycle == COUNT_WAIT - 1) begin
            phase <= FINISHED;
            done  <= 1'b1;
            fail  <= 1'b1;
            cause <= CAUSE_COUNT;
          end
        end

        // Nine restoring steps on the dividend's low bits, shifted in
        // behind its top five; the quotient stays under 512 once d >= 16,
        // so the top five bits are under the divisor from the start.
        DIVIDE: begin
          step <= step + 4'd1;
          if (step == 0) begin
            if (difference < MIN_DIFFERENCE) begin
              phase <= FINISHED;
              done  <= 1'b1;
              fail  <= 1'b1;
              cause <= CAUSE_DIFFERENCE;
            end
            partial  <= 12'(dividend[13:9]);
            quotient <= dividend[8:0];
          end else if (step <= 9) begin
            if (shifted >= divisor) begin
              partial  <= 12'(shifted - divisor);
              quotient <= {quotient[7:0], 1'b1};
            end else begin
              partial  <= shifted[11:0];
              quotient <= {quotient[7:0], 1'b0};
            end
          end else begin
            phase <= FINISHED;
            done  <= 1'b1;
            if (quotient < CODE_MIN || quotient > CODE_MAX) begin
              fail  <= 1'b1;
              cause <= CAUSE_CODE;
            end
          end
        end

        default: ;
      endcase
    end

endmodule
