// Reference watchdog and pump hold of the logic, for the reference-stop bench.
`timescale 1ps/1fs

module refstop_logic (
  input  logic ref_clk,       // refo
  input  logic fb,
  input  logic dn,
  input  logic rst_n,
  input  logic restart,
  input  logic lock,
  input  logic hold_request,

  output logic hold,
  output logic frozen,
  output logic lor,
  output logic settled
);

  logic lost, starved;

  tetvane_watchdog watchdog (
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

  // PUMP HOLD
  // Formed as in tetvane_logic.
  assign hold = hold_request | ~settled | frozen;

endmodule
