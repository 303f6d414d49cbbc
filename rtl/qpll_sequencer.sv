// ---------------------------------------------------------------------------
// qpll_sequencer.sv: calibration steps, watchdogs and status
// ---------------------------------------------------------------------------
module qpll_sequencer
  import qpll_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        fb,

  // registers
  input  logic        cal_request,
  input  logic        recal_enable,
  input  logic        band_override_enable,
  input  logic        code_override_enable,
  input  logic [4:0]  n_register,
  input  logic [4:0]  band_override,
  input  logic [5:0]  code_override,
  input  logic [7:0]  gain_register,

  // band search
  output logic        search_enable,
  input  logic        search_done,
  input  logic        search_fail,
  input  logic [3:0]  search_cause,
  input  logic [4:0]  search_band,
  input  logic        search_run,
  input  logic        search_check_tap,

  // gain trim
  output logic        trim_enable,
  output logic [4:0]  n_lock,
  output logic [7:0]  gain_k,
  input  logic        trim_done,
  input  logic        trim_fail,
  input  logic [3:0]  trim_cause,
  input  logic [5:0]  trim_code,
  input  logic        trim_active,
  input  logic        trim_high_tap,
  input  logic [10:0] count_low,
  input  logic [10:0] count_high,

  // lock detector
  output logic        lock_enable,
  input  logic        lock_locked,
  input  logic        lock_lost,

  // core controls; cp_en and vc_hold are registered on ref's falling edge in the top
  output logic [4:0]  band,
  output logic [5:0]  code,
  output logic        cp_en,
  output logic [4:0]  n,
  output logic        vc_hold,
  output logic [1:0]  vc_sel,
  output logic        bs_run,
  output logic        bs_trim,

  // status
  output logic        locked,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [3:0]  cause,
  output logic [4:0]  band_found,
  output logic [5:0]  code_found
);

  typedef enum logic [3:0] {PRESET, SEARCH, TRIM, CLOSE, ALIGN, LOCKING, LOCKED, TRACK, FAILED} state_t;

  state_t      state;
  logic [13:0] timer;
  logic        use_band_override;
  logic        use_code_override;
  logic        release_high;
  logic        release_fast;
  logic        earlier_loss;

  // ---------------------------------------------------------------- release tap
  // The counts interpolated to 0.5 vdd are off lock by count_low + count_high
  // - 64 N half counts. Within 5 N / 8 of lock (about 1%) the phase slips
  // too slowly for the wait, so the 0.6 vdd tap is held instead, fb fast.
  logic signed [12:0] lock_error;
  logic        [12:0] error_size;
  logic               lock_far;

  assign lock_error = $signed(13'(count_low) + 13'(count_high)) - $signed({2'b00, n_lock, 6'd0});
  assign error_size = lock_error < 0 ? 13'(-lock_error) : 13'(lock_error);
  assign lock_far   = {error_size, 3'b000} >= 16'(5 * n_lock);

  // ---------------------------------------------------------------- phase coincidence
  // The sample is taken on every ref edge. A change between two samples
  // both taken in ALIGN, in the held tap's slip direction, releases the loop.
  logic fb_sample;
  logic fb_previous;
  logic coincidence;
  logic releasing;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      fb_sample   <= 1'b0;
      fb_previous <= 1'b0;
    end else begin
      fb_sample   <= fb;
      fb_previous <= fb_sample;
    end

  assign coincidence = state == ALIGN && timer >= 14'd2
                       && fb_sample == release_fast && fb_previous != release_fast;

  // pump on from the next falling edge; the override closes unaligned
  assign releasing = coincidence
                     || (state == CLOSE && use_code_override && timer == CLOSE_CYCLES - 1);

  // ---------------------------------------------------------------- steps
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state             <= PRESET;
      timer             <= '0;
      n_lock            <= 5'd16;
      gain_k            <= '0;
      use_band_override <= 1'b0;
      use_code_override <= 1'b0;
      release_high      <= 1'b0;
      release_fast      <= 1'b0;
      earlier_loss      <= 1'b0;
      band_found        <= 5'd16;
      code_found        <= 6'd32;
      locked            <= 1'b0;
      cal_done          <= 1'b0;
      cause             <= CAUSE_NONE;
    end else if (cal_request || (state == PRESET && timer == 0)) begin
      // Every calibration starts here, the one after reset too. A request
      // takes one cycle with run low so that the detector restarts.
      state             <= PRESET;
      timer             <= cal_request ? 14'd0 : 14'd1;
      n_lock            <= n_register;
      gain_k            <= gain_register;
      use_band_override <= band_override_enable;
      use_code_override <= code_override_enable;
      release_high      <= 1'b0;
      release_fast      <= 1'b0;
      locked            <= 1'b0;
      cal_done          <= 1'b0;
      cause             <= CAUSE_NONE;
      if (cal_request) earlier_loss <= 1'b0;
    end else begin
      timer <= timer + 14'd1;

      case (state)

        PRESET:
          if (timer == PRESET_CYCLES - 1) begin
            timer <= '0;
            if (use_band_override) begin
              band_found <= band_override;
              state      <= state_t'(use_code_override ? CLOSE : TRIM);
            end else begin
              state <= SEARCH;
            end
            if (use_code_override) code_found <= code_override;
          end

        // Cause 8 guards against a corrupted state only: the search and the
        // trim end by their own counts well inside these limits.
        SEARCH:
          if (search_done) begin
            timer      <= '0;
            band_found <= search_band;
            if (search_fail) begin
              state <= FAILED;
              cause <= search_cause;
            end else begin
              state <= state_t'(use_code_override ? CLOSE : TRIM);
            end
          end else if (timer == SEARCH_LIMIT) begin
            state <= FAILED;
            cause <= CAUSE_WATCHDOG;
          end

        TRIM:
          if (trim_done) begin
            timer <= '0;
            if (trim_fail) begin
              state <= FAILED;
              cause <= trim_cause;
            end else begin
              state        <= CLOSE;
              code_found   <= trim_code;
              release_high <= !lock_far;
              release_fast <= !lock_far || !lock_error[12];
            end
          end else if (timer == TRIM_LIMIT) begin
            state <= FAILED;
            cause <= CAUSE_WATCHDOG;
          end

        // N restored, vctrl moving to the release tap
        CLOSE:
          if (timer == CLOSE_CYCLES - 1) begin
            timer <= '0;
            state <= state_t'(use_code_override ? LOCKING : ALIGN);
          end

        // a release at an unknown phase is never made
        ALIGN:
          if (coincidence) begin
            timer <= '0;
            state <= LOCKING;
          end else if (timer == ALIGN_LIMIT - 1) begin
            state <= FAILED;
            cause <= CAUSE_NO_ALIGN;
          end

        // The lock timeout runs from the first reference edge the PFD sees.
        // The detector starts after the loop's own settling time.
        LOCKING:
          if (lock_locked) begin
            state    <= LOCKED;
            timer    <= '0;
            locked   <= 1'b1;
            cal_done <= 1'b1;
          end else if (timer == LOCK_TIMEOUT - 1) begin
            state <= FAILED;
            cause <= CAUSE_NO_LOCK;
          end

        // A loss within the guard of a calibration, or a second loss before
        // lock has held LOCK_HOLD cycles, fails: a loop a fraction of a
        // percent off would otherwise cycle through lock and loss unflagged.
        // The timer stops once the hold is complete.
        LOCKED: begin
          if (timer == LOCK_HOLD) begin
            timer        <= timer;
            earlier_loss <= 1'b0;
          end
          if (lock_lost) begin
            locked <= 1'b0;
            if (timer < LOCK_GUARD || earlier_loss) begin
              state    <= FAILED;
              cal_done <= 1'b0;
              cause    <= CAUSE_LOST;
            end else begin
              earlier_loss <= 1'b1;
              timer        <= '0;
              state        <= state_t'(recal_enable ? PRESET : TRACK);
            end
          end
        end

        // lost without recalibration; the loop stays closed
        TRACK:
          if (lock_locked) begin
            state  <= LOCKED;
            timer  <= '0;
            locked <= 1'b1;
          end

        default: ;
      endcase
    end

  // ---------------------------------------------------------------- sub-blocks
  assign search_enable = state == SEARCH;
  assign trim_enable   = state == TRIM;
  assign lock_enable   = (state == LOCKING && timer >= LOCK_WAIT) || state == LOCKED || state == TRACK;
  assign cal_fail      = state == FAILED;

  // ---------------------------------------------------------------- core controls
  logic loop_closed;

  assign loop_closed = state == LOCKING || state == LOCKED || state == TRACK;

  always_comb begin
    band    = state == SEARCH ? search_band : band_found;
    code    = code_found;
    n       = (state == TRIM && trim_active) ? 5'(TRIM_N) : n_lock;
    vc_hold = !(loop_closed || releasing);
    cp_en   = loop_closed || releasing;
    bs_run  = 1'b0;
    bs_trim = 1'b0;
    case (state)
      PRESET: begin
        vc_sel  = TAP_060;
        bs_trim = timer >= 1 && timer <= OFFSET_TRIM_CYCLES;
        bs_run  = timer >= 1 && timer <= OFFSET_TRIM_CYCLES + 1;
      end
      SEARCH: begin
        vc_sel = search_check_tap ? TAP_035 : TAP_060;
        bs_run = search_run;
      end
      TRIM:    vc_sel = trim_high_tap ? TAP_065 : TAP_035;
      FAILED:  vc_sel = TAP_050;
      default: vc_sel = release_high ? TAP_060 : TAP_050;
    endcase
  end

endmodule
