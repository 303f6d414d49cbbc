// ---------------------------------------------------------------------------
// qpll_regs.sv: register port on the reference clock
// ---------------------------------------------------------------------------
module qpll_regs
  import qpll_pkg::*;
(
  input  logic       clock,
  input  logic       reset_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic       cal_request,
  output logic       recal_enable,
  output logic       band_override_enable,
  output logic       code_override_enable,
  output logic [4:0] n_register,
  output logic [4:0] band_override,
  output logic [5:0] code_override,
  output logic [7:0] gain_register,

  input  logic        locked,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [3:0]  cause,
  input  logic [4:0]  band_found,
  input  logic [5:0]  code_found,
  input  logic [10:0] count_low,
  input  logic [10:0] count_high
);

  // ---------------------------------------------------------------- map
  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_N       = 4'h1;
  localparam logic [3:0] ADDR_BAND    = 4'h2;
  localparam logic [3:0] ADDR_CODE    = 4'h3;
  localparam logic [3:0] ADDR_GAIN    = 4'h4;
  localparam logic [3:0] ADDR_STATUS  = 4'h5;
  localparam logic [3:0] ADDR_BAND_IN = 4'h6;
  localparam logic [3:0] ADDR_CODE_IN = 4'h7;
  localparam logic [3:0] ADDR_LOW_L   = 4'h8;
  localparam logic [3:0] ADDR_LOW_H   = 4'h9;
  localparam logic [3:0] ADDR_HIGH_L  = 4'hA;
  localparam logic [3:0] ADDR_HIGH_H  = 4'hB;

  localparam logic [7:0] GAIN_RESET   = 8'd187;

  logic refused;

  // ---------------------------------------------------------------- writes
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      cal_request          <= 1'b0;
      recal_enable         <= 1'b0;
      band_override_enable <= 1'b0;
      code_override_enable <= 1'b0;
      n_register           <= 5'd16;
      band_override        <= 5'd16;
      code_override        <= 6'd32;
      gain_register        <= GAIN_RESET;
      refused              <= 1'b0;
    end else begin
      cal_request <= 1'b0;
      if (reg_we)
        case (reg_addr)
          ADDR_CONTROL: begin
            cal_request          <= reg_wdata[0];
            recal_enable         <= reg_wdata[1];
            band_override_enable <= reg_wdata[2];
            code_override_enable <= reg_wdata[3];
          end

          // out-of-range values are refused whole, never clipped
          ADDR_N:
            if (reg_wdata >= N_MIN && reg_wdata <= N_MAX) n_register <= reg_wdata[4:0];
            else refused <= 1'b1;
          ADDR_BAND:
            if (reg_wdata <= 8'd31) band_override <= reg_wdata[4:0];
            else refused <= 1'b1;
          ADDR_CODE:
            if (reg_wdata >= CODE_MIN && reg_wdata <= CODE_MAX) code_override <= reg_wdata[5:0];
            else refused <= 1'b1;

          ADDR_GAIN:   gain_register <= reg_wdata;
          ADDR_STATUS: refused <= 1'b0;
          default: ;
        endcase
    end

  // ---------------------------------------------------------------- reads
  logic [7:0] words [16];

  assign words[ADDR_CONTROL] = {4'd0, code_override_enable, band_override_enable, recal_enable, 1'b0};
  assign words[ADDR_N]       = {3'd0, n_register};
  assign words[ADDR_BAND]    = {3'd0, band_override};
  assign words[ADDR_CODE]    = {2'd0, code_override};
  assign words[ADDR_GAIN]    = gain_register;
  assign words[ADDR_STATUS]  = {cause, refused, cal_fail, cal_done, locked};
  assign words[ADDR_BAND_IN] = {3'd0, band_found};
  assign words[ADDR_CODE_IN] = {2'd0, code_found};
  assign words[ADDR_LOW_L]   = count_low[7:0];
  assign words[ADDR_LOW_H]   = {5'd0, count_low[10:8]};
  assign words[ADDR_HIGH_L]  = count_high[7:0];
  assign words[ADDR_HIGH_H]  = {5'd0, count_high[10:8]};
  assign words[12]           = 8'd0;
  assign words[13]           = 8'd0;
  assign words[14]           = 8'd0;
  assign words[15]           = 8'd0;

  assign reg_rdata = words[reg_addr];

endmodule
