// Register block: mode, divider, pump code and band settings, and the status word.
`timescale 1ps/1fs

module tetvane_registers (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  input  logic       lock,
  input  logic       lol_event,
  input  logic       lor,
  input  logic       cal_fail,
  input  logic [2:0] band,

  output logic [2:0] mode,
  output logic [4:0] ndiv,
  output logic [4:0] icp_code,
  output logic       icp_override,
  output logic [2:0] band_setting,
  output logic       band_override
);

  localparam logic [2:0] POWER_DOWN = 3'd0;

  // Address 0 doubles as the status acknowledge. A write with bit 7 set
  // clears LOL and CFG_ERR and leaves the mode alone, because the port has
  // no read strobe to clear them on.
  localparam int STATUS_CLEAR_BIT = 7;

  logic lol, cfg_err;
  logic status_clear, refused, accepted;
  logic mode_bad, ndiv_bad;

  // WRITE DECODE
  assign mode_bad = reg_wdata[6:0] > 7'd4;
  assign ndiv_bad = reg_wdata[0] || reg_wdata < 8'd10 || reg_wdata > 8'd16;

  assign status_clear = reg_we && reg_addr == 2'd0 && reg_wdata[STATUS_CLEAR_BIT];
  assign refused      = reg_we && (reg_addr == 2'd0 ? !reg_wdata[STATUS_CLEAR_BIT] && mode_bad
                                                    : mode != POWER_DOWN || (reg_addr == 2'd1 && ndiv_bad));
  assign accepted     = reg_we && !refused && !status_clear;

  // SETTINGS
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      mode          <= POWER_DOWN;
      ndiv          <= 5'd16;
      icp_code      <= 5'd0;
      icp_override  <= 1'b0;
      band_setting  <= 3'd0;
      band_override <= 1'b0;
    end else if (accepted) begin
      case (reg_addr)
        2'd0: mode <= reg_wdata[2:0];
        2'd1: ndiv <= reg_wdata[4:0];
        2'd2: {icp_override, icp_code} <= reg_wdata[5:0];
        2'd3: {band_override, band_setting} <= reg_wdata[3:0];
      endcase
    end

  // STICKY FLAGS
  // A new event in the cycle of the acknowledge wins, so it is never lost.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      lol     <= 1'b0;
      cfg_err <= 1'b0;
    end else begin
      if (lol_event)
        lol <= 1'b1;
      else if (status_clear)
        lol <= 1'b0;

      if (refused)
        cfg_err <= 1'b1;
      else if (status_clear)
        cfg_err <= 1'b0;
    end

  assign reg_rdata = {lock, lol, lor, cal_fail, cfg_err, band};

endmodule
