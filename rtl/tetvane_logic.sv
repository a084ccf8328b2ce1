// Tetvane control logic: registers, sequencer, lock detection, reference watchdog and output switch control.
`timescale 1ps/1fs

module tetvane_logic #(
  // Wait lengths, in reference cycles except LOR_CYCLES (fb cycles). The
  // product keeps these defaults, and only a transistor bench shortens them.
  parameter logic [6:0] PRESET_CYCLES  = 7'd64,
  parameter logic [6:0] RESTART_CYCLES = 7'd4,
  parameter logic [6:0] NEAR_CYCLES    = 7'd64,
  parameter logic [5:0] WINDOW_CYCLES  = 6'd32,
  parameter logic [3:0] LOR_CYCLES     = 4'd8
) (
  input  logic       rst_n,
  input  logic       \ref ,        // reference clock after the receiver (refo)
  input  logic       fb,
  input  logic       near,
  input  logic       dn,
  input  logic       ack0tap,
  input  logic       ack0ref,
  input  logic       ack90tap,
  input  logic       ack90ref,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,

  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       lor,
  output logic       cal_fail,
  output logic       en,
  output logic       regen,
  output logic       pre,
  output logic       hold,
  output logic [4:0] icp,
  output logic [2:0] band,
  output logic [1:0] msel,
  output logic       restart,
  output logic       sel0tap,
  output logic       sel0ref,
  output logic       clr0tap,
  output logic       clr0ref,
  output logic       sel90tap,
  output logic       sel90ref,
  output logic       clr90tap,
  output logic       clr90ref
);

  logic       ref_clk;
  logic [2:0] mode, band_setting;
  logic [4:0] ndiv, icp_code;
  logic       icp_override, band_override;
  logic [7:0] fb_edges;
  logic       lock_flag, lol_event, tracking;
  logic       frozen, settled, lost, starved;
  logic       powered, regulated, hold_request, park, quiet;
  logic [1:0] source;

  assign ref_clk = \ref ;

  tetvane_registers registers (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .reg_we        (reg_we),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .lock          (lock),
    .lol_event     (lol_event),
    .lor           (lor),
    .cal_fail      (cal_fail),
    .band          (band),
    .mode          (mode),
    .ndiv          (ndiv),
    .icp_code      (icp_code),
    .icp_override  (icp_override),
    .band_setting  (band_setting),
    .band_override (band_override)
  );

  tetvane_sequencer #(.PRESET_CYCLES(PRESET_CYCLES), .RESTART_CYCLES(RESTART_CYCLES)) sequencer (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .mode          (mode),
    .ndiv          (ndiv),
    .icp_code      (icp_code),
    .icp_override  (icp_override),
    .band_setting  (band_setting),
    .band_override (band_override),
    .fb_edges      (fb_edges),
    .lock          (lock_flag),
    .lost          (lost),
    .starved       (starved),
    .quiet         (quiet),
    .powered       (powered),
    .regulated     (regulated),
    .pre           (pre),
    .hold_request  (hold_request),
    .restart       (restart),
    .band          (band),
    .icp           (icp),
    .msel          (msel),
    .cal_fail      (cal_fail),
    .source        (source),
    .park          (park),
    .tracking      (tracking)
  );

  tetvane_lock #(.NEAR_CYCLES(NEAR_CYCLES), .WINDOW_CYCLES(WINDOW_CYCLES)) lock_detector (
    .ref_clk   (ref_clk),
    .fb        (fb),
    .rst_n     (rst_n),
    .near      (near),
    .tracking  (tracking),
    .lost      (lost),
    .fb_edges  (fb_edges),
    .lock      (lock_flag),
    .lol_event (lol_event)
  );

  tetvane_watchdog #(.LOR_CYCLES(LOR_CYCLES)) watchdog (
    .ref_clk (ref_clk),
    .fb      (fb),
    .rst_n   (rst_n),
    .restart (restart),
    .dn      (dn),
    .lock    (lock),
    .frozen  (frozen),
    .lor     (lor),
    .settled (settled),
    .lost    (lost),
    .starved (starved)
  );

  tetvane_switch switches (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .source0  (source),
    .source90 (source),
    .park     (park),
    .lor      (lor),
    .ack0tap  (ack0tap),
    .ack0ref  (ack0ref),
    .ack90tap (ack90tap),
    .ack90ref (ack90ref),
    .sel0tap  (sel0tap),
    .sel0ref  (sel0ref),
    .clr0tap  (clr0tap),
    .clr0ref  (clr0ref),
    .sel90tap (sel90tap),
    .sel90ref (sel90ref),
    .clr90tap (clr90tap),
    .clr90ref (clr90ref),
    .quiet    (quiet)
  );

  // PUMP AND FLAGS
  // The fb-side terms act at once, whatever the reference is doing.
  assign hold  = hold_request | ~settled | frozen;
  assign lock  = lock_flag & ~lor;
  assign en    = powered;

  // A one-cycle preset, which only the clock-switch bench's wrapper sets,
  // leaves nothing to wait for, so the regulator then comes up with the bias.
  assign regen = PRESET_CYCLES > 7'd1 ? regulated : powered;

endmodule
