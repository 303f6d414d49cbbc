// ---------------------------------------------------------------------------
// qpll_band_search.sv: successive approximation of the band
// ---------------------------------------------------------------------------
module qpll_band_search
  import qpll_pkg::*;
(
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       decision,
  output logic [4:0] band,
  output logic       run,
  output logic       check_tap,
  output logic       done,
  output logic       fail,
  output logic [3:0] cause
);

  typedef enum logic [2:0] {IDLE, SLOT, ZERO, SETTLE, CHECK, FINISHED} phase_t;

  phase_t     phase;
  logic [3:0] cycle;
  logic [2:0] bit_index;
  logic [4:0] code;
  logic [4:0] kept;

  // trial band is on the pins, so a fast decision keeps it
  assign kept = decision ? band : code;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase     <= IDLE;
      cycle     <= '0;
      bit_index <= '0;
      code      <= '0;
      band      <= 5'd16;
      run       <= 1'b0;
      check_tap <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      cause     <= CAUSE_NONE;
    end else if (!enable) begin
      phase     <= IDLE;
      cycle     <= '0;
      run       <= 1'b0;
      check_tap <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)

        // first trial 10000
        IDLE: begin
          phase     <= SLOT;
          cycle     <= '0;
          bit_index <= 3'd4;
          code      <= '0;
          band      <= 5'b10000;
          run       <= 1'b1;
          fail      <= 1'b0;
          cause     <= CAUSE_NONE;
        end

        // one decision a slot, read as it ends
        SLOT, ZERO, CHECK: begin
          cycle <= cycle + 4'd1;
          if (cycle == SLOT_RUN_CYCLES - 1) run <= 1'b0;
          if (cycle == SLOT_CYCLES - 1) begin
            cycle <= '0;
            case (phase)
              SLOT: begin
                code <= kept;
                if (bit_index != 0) begin
                  bit_index <= bit_index - 3'd1;
                  band      <= kept | (5'd1 << (bit_index - 3'd1));
                  run       <= 1'b1;
                end else if (kept == 5'd31) begin
                  phase <= FINISHED;
                  done  <= 1'b1;
                  fail  <= 1'b1;
                  cause <= CAUSE_BAND_FAST;
                end else if (kept == 5'd0) begin
                  phase <= ZERO;
                  band  <= 5'd0;
                  run   <= 1'b1;
                end else begin
                  phase     <= SETTLE;
                  band      <= kept;
                  check_tap <= 1'b1;
                end
              end
              ZERO: begin
                if (!decision) begin
                  phase <= FINISHED;
                  done  <= 1'b1;
                  fail  <= 1'b1;
                  cause <= CAUSE_BAND_SLOW;
                end else begin
                  phase     <= SETTLE;
                  check_tap <= 1'b1;
                end
              end
              default: begin
                // still fast at 0.35 vdd: lock would fall below the straight part
                if (decision) band <= band + 5'd1;
                phase <= FINISHED;
                done  <= 1'b1;
              end
            endcase
          end
        end

        // vctrl moves from the 0.6 to the 0.35 vdd tap
        SETTLE: begin
          cycle <= cycle + 4'd1;
          if (cycle == CHECK_SETTLE - 1) begin
            phase <= CHECK;
            cycle <= '0;
            run   <= 1'b1;
          end
        end

        default: ;
      endcase
    end

endmodule
