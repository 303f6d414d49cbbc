// ---------------------------------------------------------------------------
// qpll_logic.sv: calibration and lock logic of the PLL
// ---------------------------------------------------------------------------
module qpll_logic
  import qpll_pkg::*;
(
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       rst_n,

  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic       locked,
  output logic       cal_done,
  output logic       cal_fail,

  output logic [4:0] b,
  output logic [5:0] c,
  output logic       cp_en,
  output logic [4:0] n,
  output logic       vc_hold,
  output logic [1:0] vc_sel,
  output logic       start,
  output logic       bs_run,
  output logic       bs_trim,
  input  logic       bs_dec
);

  // ---------------------------------------------------------------- reset
  logic reset_n;

  qpll_sync reset_synchroniser (.clock(ref_clk), .reset_n(rst_n), .d(1'b1), .q(reset_n));

  // ---------------------------------------------------------------- registers
  logic        cal_request;
  logic        recal_enable;
  logic        band_override_enable;
  logic        code_override_enable;
  logic [4:0]  n_register;
  logic [4:0]  band_override;
  logic [5:0]  code_override;
  logic [7:0]  gain_register;
  logic [7:0]  register_data;
  logic        status_locked;
  logic        status_done;
  logic        status_fail;
  logic [3:0]  cause;
  logic [4:0]  band_found;
  logic [5:0]  code_found;
  logic [10:0] count_low;
  logic [10:0] count_high;

  qpll_regs registers (
    .clock(ref_clk), .reset_n(reset_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(register_data),
    .cal_request(cal_request), .recal_enable(recal_enable),
    .band_override_enable(band_override_enable), .code_override_enable(code_override_enable),
    .n_register(n_register), .band_override(band_override), .code_override(code_override),
    .gain_register(gain_register),
    .locked(status_locked), .cal_done(status_done), .cal_fail(status_fail), .cause(cause),
    .band_found(band_found), .code_found(code_found), .count_low(count_low), .count_high(count_high)
  );

  // the address may be unknown while in reset
  assign reg_rdata = reset_n ? register_data : 8'd0;

  // ---------------------------------------------------------------- fb counter
  logic        count_bound;
  logic        count_pending;
  logic        count_done;
  logic [10:0] count;

  qpll_fb_count fb_counter (
    .ref_clock(ref_clk), .fb(fb), .reset_n(reset_n),
    .bound(count_bound), .pending(count_pending), .done(count_done), .count(count)
  );

  // ---------------------------------------------------------------- band search
  logic       decision;
  logic       search_enable;
  logic       search_done;
  logic       search_fail;
  logic [3:0] search_cause;
  logic [4:0] search_band;
  logic       search_run;
  logic       search_check_tap;

  qpll_sync decision_synchroniser (.clock(ref_clk), .reset_n(reset_n), .d(bs_dec), .q(decision));

  qpll_band_search band_search (
    .clock(ref_clk), .reset_n(reset_n), .enable(search_enable), .decision(decision),
    .band(search_band), .run(search_run), .check_tap(search_check_tap),
    .done(search_done), .fail(search_fail), .cause(search_cause)
  );

  // ---------------------------------------------------------------- gain trim
  logic        trim_enable;
  logic [4:0]  n_lock;
  logic [7:0]  gain_k;
  logic        trim_bound;
  logic        trim_active;
  logic        trim_high_tap;
  logic [5:0]  trim_code;
  logic        trim_done;
  logic        trim_fail;
  logic [3:0]  trim_cause;

  qpll_gain_trim gain_trim (
    .clock(ref_clk), .reset_n(reset_n), .enable(trim_enable), .n_lock(n_lock), .gain_k(gain_k),
    .count_done(count_done), .count(count), .bound(trim_bound),
    .trimming(trim_active), .high_tap(trim_high_tap),
    .count_low(count_low), .count_high(count_high), .code(trim_code),
    .done(trim_done), .fail(trim_fail), .cause(trim_cause)
  );

  // ---------------------------------------------------------------- lock detector
  logic lock_enable;
  logic lock_bound;
  logic lock_locked;
  logic lock_lost;

  qpll_lock_detect lock_detect (
    .clock(ref_clk), .reset_n(reset_n), .enable(lock_enable),
    .count_pending(count_pending), .count_done(count_done), .count(count),
    .bound(lock_bound), .locked(lock_locked), .lost(lock_lost)
  );

  // trim and lock never count at the same time
  assign count_bound = trim_bound | lock_bound;

  // ---------------------------------------------------------------- sequencer
  logic [4:0] next_band;
  logic [5:0] next_code;
  logic       next_cp_en;
  logic [4:0] next_n;
  logic       next_vc_hold;
  logic [1:0] next_vc_sel;
  logic       next_bs_run;
  logic       next_bs_trim;

  qpll_sequencer sequencer (
    .clock(ref_clk), .reset_n(reset_n), .fb(fb),
    .cal_request(cal_request), .recal_enable(recal_enable),
    .band_override_enable(band_override_enable), .code_override_enable(code_override_enable),
    .n_register(n_register), .band_override(band_override), .code_override(code_override),
    .gain_register(gain_register),
    .search_enable(search_enable), .search_done(search_done), .search_fail(search_fail),
    .search_cause(search_cause), .search_band(search_band), .search_run(search_run),
    .search_check_tap(search_check_tap),
    .trim_enable(trim_enable), .n_lock(n_lock), .gain_k(gain_k), .trim_done(trim_done),
    .trim_fail(trim_fail), .trim_cause(trim_cause), .trim_code(trim_code),
    .trim_active(trim_active), .trim_high_tap(trim_high_tap),
    .count_low(count_low), .count_high(count_high),
    .lock_enable(lock_enable), .lock_locked(lock_locked), .lock_lost(lock_lost),
    .band(next_band), .code(next_code), .cp_en(next_cp_en), .n(next_n),
    .vc_hold(next_vc_hold), .vc_sel(next_vc_sel), .bs_run(next_bs_run), .bs_trim(next_bs_trim),
    .locked(status_locked), .cal_done(status_done), .cal_fail(status_fail), .cause(cause),
    .band_found(band_found), .code_found(code_found)
  );

  // ---------------------------------------------------------------- outputs
  // Every control to the core leaves from a flop, so the switches and the
  // band bank see no decoding glitch.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      b        <= 5'd16;
      c        <= 6'd32;
      n        <= 5'd16;
      vc_sel   <= TAP_060;
      start    <= 1'b1;
      bs_run   <= 1'b0;
      bs_trim  <= 1'b0;
      locked   <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      b        <= next_band;
      c        <= next_code;
      n        <= next_n;
      vc_sel   <= next_vc_sel;
      start    <= 1'b0;
      bs_run   <= next_bs_run;
      bs_trim  <= next_bs_trim;
      locked   <= status_locked;
      cal_done <= status_done;
      cal_fail <= status_fail;
    end

  // The pump starts and stops on ref's falling edge, so the PFD's first
  // reference edge after a release is whole. The fb sample behind an
  // aligned release has half a period to resolve before these flops take it.
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      cp_en   <= 1'b0;
      vc_hold <= 1'b1;
    end else begin
      cp_en   <= next_cp_en & ~next_vc_hold;
      vc_hold <= next_vc_hold;
    end

endmodule
