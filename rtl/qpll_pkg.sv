// ---------------------------------------------------------------------------
// qpll_pkg.sv: step lengths, taps and failure causes
// ---------------------------------------------------------------------------
package qpll_pkg;

  // ---------------------------------------------------------------- steps, reference cycles
  localparam int OFFSET_TRIM_CYCLES = 32;
  localparam int PRESET_CYCLES      = 34;    // offset trim, run tail, one idle cycle
  localparam int SLOT_CYCLES        = 10;
  localparam int SLOT_RUN_CYCLES    = 9;
  localparam int CHECK_SETTLE       = 10;
  localparam int TRIM_SETTLE        = 16;
  localparam int TRIM_WINDOW        = 256;
  localparam int COUNT_WAIT         = 32;
  localparam int CLOSE_CYCLES       = 16;
  localparam int LOCK_WAIT          = 100;
  localparam int LOCK_WINDOW        = 32;
  localparam int LOCK_WINDOWS       = 4;
  localparam int UNLOCK_COUNT       = 4;
  localparam int LOCK_TIMEOUT       = 500;   // 2 us from closing
  localparam int LOCK_GUARD         = 1024;  // a loss of lock this soon after calibration fails it
  localparam int LOCK_HOLD          = 8192;  // lock held this long forgives an earlier loss
  localparam int ALIGN_LIMIT        = 256;   // wait for the phase coincidence before release

  // ---------------------------------------------------------------- state watchdogs
  localparam int SEARCH_LIMIT       = 128;
  localparam int TRIM_LIMIT         = 1024;

  // ---------------------------------------------------------------- gain trim
  localparam int TRIM_N             = 8;
  localparam int MIN_DIFFERENCE     = 16;
  localparam int CODE_MIN           = 7;
  localparam int CODE_MAX           = 63;
  localparam int N_MIN              = 12;
  localparam int N_MAX              = 19;

  // ---------------------------------------------------------------- preset taps (vc_sel)
  localparam logic [1:0] TAP_035    = 2'b00;
  localparam logic [1:0] TAP_050    = 2'b01;
  localparam logic [1:0] TAP_060    = 2'b10;
  localparam logic [1:0] TAP_065    = 2'b11;

  // ---------------------------------------------------------------- failure causes
  localparam logic [3:0] CAUSE_NONE       = 4'd0;
  localparam logic [3:0] CAUSE_BAND_SLOW  = 4'd1;  // band 0 still slow
  localparam logic [3:0] CAUSE_BAND_FAST  = 4'd2;  // band 31 still fast
  localparam logic [3:0] CAUSE_DIFFERENCE = 4'd3;  // count difference under 16
  localparam logic [3:0] CAUSE_COUNT      = 4'd4;  // count never completed
  localparam logic [3:0] CAUSE_CODE       = 4'd5;  // code outside 7 to 63
  localparam logic [3:0] CAUSE_NO_LOCK    = 4'd6;  // no lock within 2 us of closing
  localparam logic [3:0] CAUSE_LOST       = 4'd7;  // lock lost within the guard
  localparam logic [3:0] CAUSE_WATCHDOG   = 4'd8;  // a step overran its watchdog
  localparam logic [3:0] CAUSE_NO_ALIGN   = 4'd9;  // no phase coincidence within the wait

endpackage
