// Tetvane logic with shortened waits and one scalar port per pin, for the clock-switch bench's d_cosim.
`timescale 1ps/1fs

module clockswitch_logic (
  input  logic rst_n,
  input  logic refo,
  input  logic fb,
  input  logic near,
  input  logic dn,
  input  logic ack0tap,
  input  logic ack0ref,
  input  logic ack90tap,
  input  logic ack90ref,
  input  logic reg_we,
  input  logic reg_addr1,
  input  logic reg_addr0,
  input  logic reg_wdata7,
  input  logic reg_wdata6,
  input  logic reg_wdata5,
  input  logic reg_wdata4,
  input  logic reg_wdata3,
  input  logic reg_wdata2,
  input  logic reg_wdata1,
  input  logic reg_wdata0,

  output logic regen,
  output logic sel0tap,
  output logic sel0ref,
  output logic clr0tap,
  output logic clr0ref,
  output logic sel90tap,
  output logic sel90ref,
  output logic clr90tap,
  output logic clr90ref,
  output logic lock,
  output logic lor,
  output logic restart
);

  logic [7:0] reg_rdata;
  logic [4:0] icp;
  logic [2:0] band;
  logic [1:0] msel;
  logic       cal_fail, en, pre, hold;

  // Every wait that does not time the switches' own handshake is cut to one
  // to three cycles, because each reference cycle costs about eight CPU
  // seconds on transistors with the ring running. The LOR count stays at 3:
  // fb first runs one period after the counter's release, and the watchdog
  // counts the first two fb cycles after a start from reset as missing.
  tetvane_logic #(
    .PRESET_CYCLES  (7'd1),
    .RESTART_CYCLES (7'd1),
    .NEAR_CYCLES    (7'd2),
    .WINDOW_CYCLES  (6'd1),
    .LOR_CYCLES     (4'd3)
  ) logic_under_test (
    .rst_n     (rst_n),
    .\ref      (refo),
    .fb        (fb),
    .near      (near),
    .dn        (dn),
    .ack0tap   (ack0tap),
    .ack0ref   (ack0ref),
    .ack90tap  (ack90tap),
    .ack90ref  (ack90ref),
    .reg_we    (reg_we),
    .reg_addr  ({reg_addr1, reg_addr0}),
    .reg_wdata ({reg_wdata7, reg_wdata6, reg_wdata5, reg_wdata4,
                 reg_wdata3, reg_wdata2, reg_wdata1, reg_wdata0}),
    .reg_rdata (reg_rdata),
    .lock      (lock),
    .lor       (lor),
    .cal_fail  (cal_fail),
    .en        (en),
    .regen     (regen),
    .pre       (pre),
    .hold      (hold),
    .icp       (icp),
    .band      (band),
    .msel      (msel),
    .restart   (restart),
    .sel0tap   (sel0tap),
    .sel0ref   (sel0ref),
    .clr0tap   (clr0tap),
    .clr0ref   (clr0ref),
    .sel90tap  (sel90tap),
    .sel90ref  (sel90ref),
    .clr90tap  (clr90tap),
    .clr90ref  (clr90ref)
  );

endmodule
