// Control of the two glitch-free output clock switches.
`timescale 1ps/1fs

module tetvane_switch (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [1:0] source0,       // CLK0 source: off, tap or reference
  input  logic [1:0] source90,
  input  logic       park,          // power-down reached: clear every side
  input  logic       lor,

  input  logic       ack0tap,
  input  logic       ack0ref,
  input  logic       ack90tap,
  input  logic       ack90ref,

  output logic       sel0tap,
  output logic       sel0ref,
  output logic       clr0tap,
  output logic       clr0ref,
  output logic       sel90tap,
  output logic       sel90ref,
  output logic       clr90tap,
  output logic       clr90ref,
  output logic       quiet          // every side deselected and acknowledged off
);

  localparam logic [1:0] TAP = 2'd1;
  localparam logic [1:0] REF = 2'd2;

  // A side that keeps its acknowledge this many reference cycles after its
  // select fell has lost its clock. A running side answers within about six.
  localparam logic [4:0] ACK_WAIT = 5'd16;

  // Sides in the order 0tap, 0ref, 90tap, 90ref
  logic [3:0] want, ack, ack_fall, ack_sync, ack_last, acked, select, clear;

  assign want = {source90 == REF, source90 == TAP, source0 == REF, source0 == TAP};
  assign ack  = {ack90ref, ack90tap, ack0ref, ack0tap};

  // ACKNOWLEDGE SYNCHRONISERS
  // An acknowledge floats while its own clock is low, so a level is believed
  // only after two synchronised samples agree. The reference sides are still
  // driven when the reference falls, where the first flop samples them.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      ack_fall <= '0;
    else
      ack_fall <= ack;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ack_sync <= '0;
      ack_last <= '0;
    end else begin
      ack_sync <= ack_fall;
      ack_last <= ack_sync;
    end

  // SELECTS AND CLEARS
  for (genvar side = 0; side < 4; side++) begin : sides
    logic [4:0] waited;

    always_ff @(posedge ref_clk or negedge rst_n)
      if (!rst_n)
        acked[side] <= 1'b0;
      else if (ack_sync[side] && ack_last[side])
        acked[side] <= 1'b1;
      else if (!ack_sync[side] && !ack_last[side])
        acked[side] <= 1'b0;

    // The clear is released a cycle before the select rises.
    always_ff @(posedge ref_clk or negedge rst_n)
      if (!rst_n) begin
        clear[side]  <= 1'b1;
        select[side] <= 1'b0;
        waited       <= '0;
      end else begin
        if (park)
          clear[side] <= 1'b1;
        else if (want[side])
          clear[side] <= 1'b0;
        else if (waited == ACK_WAIT)
          clear[side] <= 1'b1;

        select[side] <= want[side] && !clear[side] && !park;

        if (select[side] || clear[side] || !acked[side])
          waited <= '0;
        else if (waited != ACK_WAIT)
          waited <= waited + 5'd1;
      end
  end

  assign quiet = select == 4'b0000 && acked == 4'b0000;

  // OUTPUTS
  // With the reference gone the reference cycles that time the wait stop
  // too, so the watchdog's LOR clears a deselected reference side instead.
  assign {sel90ref, sel90tap, sel0ref, sel0tap} = select;
  assign clr0tap  = clear[0];
  assign clr0ref  = clear[1] | (lor & ~select[1]);
  assign clr90tap = clear[2];
  assign clr90ref = clear[3] | (lor & ~select[3]);

endmodule
