// Controller for d_cosim with the balance monitor beside it, for the static-phase-error run.
`timescale 1ns/1ps

module balance_cosim #(
  parameter logic [7:0] CTRL       = 8'h00,
  parameter logic [7:0] LOOP       = 8'h03,
  parameter logic [7:0] COARSE     = 8'd16,
  parameter logic [7:0] FINE       = 8'd128,
  parameter logic [7:0] FRAC       = 8'd0,
  parameter int         WRITE_CTRL = -1,
  parameter int         WRITE_LOOP = -1,
  parameter int         LATE_LOOP  = -1,
  parameter int         LATE_EDGE  = 20,
  parameter int         START      = 24,
  parameter int         MIN_CYCLE  = 8,
  parameter int         TOLERANCE  = 164
) (
  input  logic [3:0]  in,   // {fb, early, rst_n, clk}
  output logic [21:0] out   // {settled, boundary, controller_cosim's out[19:0]}
);

  logic [19:0] controller_out;
  logic        boundary;
  logic        settled;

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

  // The monitor reads the accumulator and the retimed sign inside the controller; it is no part of it.
  balance_monitor #(
    .START     (START),
    .MIN_CYCLE (MIN_CYCLE),
    .TOLERANCE (TOLERANCE)
  ) u_monitor (
    .clk      (in[0]),
    .rst_n    (in[1]),
    .acc      (u_cosim.u_controller.u_integral_path.acc_q),
    .early    (u_cosim.u_controller.u_integral_path.sign_early),
    .boundary (boundary),
    .settled  (settled)
  );

  assign out = {settled, boundary, controller_out};

endmodule
