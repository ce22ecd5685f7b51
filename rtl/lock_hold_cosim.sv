// Controller for d_cosim with a lock-hold counter beside it, for the loop bench's settling run.
// The counter is a bench instrument: it ends the run HOLD reference cycles after lock sets, so that
// the run's last HOLD cycles are all in lock. It is no part of the controller.
`timescale 1ns/1ps

module lock_hold_cosim #(
  parameter logic [7:0] CTRL       = 8'h00,
  parameter logic [7:0] LOOP       = 8'h03,
  parameter logic [7:0] COARSE     = 8'd16,
  parameter logic [7:0] FINE       = 8'd128,
  parameter logic [7:0] FRAC       = 8'd0,
  parameter int         WRITE_CTRL = -1,
  parameter int         WRITE_LOOP = -1,
  parameter int         LATE_LOOP  = -1,
  parameter int         LATE_EDGE  = 20,
  parameter int         HOLD       = 100  // reference cycles in lock before held rises, 1..1023
) (
  input  logic [3:0]  in,   // {fb, early, rst_n, clk}
  output logic [20:0] out   // {held, controller_cosim's out[19:0]}
);

  logic [19:0] controller_out;
  logic [9:0]  in_lock;
  logic        held;

  controller_cosim #(
    .CTRL       (CTRL),
    .LOOP       (LOOP),
    .COARSE     (COARSE),
    .FINE       (FINE),
    .FRAC       (FRAC),
    .WRITE_CTRL (WRITE_CTRL),
    .WRITE_LOOP (WRITE_LOOP),
    .LATE_LOOP  (LATE_LOOP),
    .LATE_EDGE  (LATE_EDGE)
  ) u_cosim (
    .in  (in),
    .out (controller_out)
  );

  // controller_out[17] is locked and [18] lol; a loss of lock starts the count again.
  always_ff @(posedge in[0] or negedge in[1])
    if (!in[1])                                   in_lock <= 10'd0;
    else if (!controller_out[17] || controller_out[18]) in_lock <= 10'd0;
    else if (in_lock != 10'd1023)                 in_lock <= in_lock + 10'd1;

  assign held = (in_lock >= 10'(HOLD));
  assign out  = {held, controller_out};

endmodule
