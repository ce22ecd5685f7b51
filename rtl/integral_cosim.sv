// Integral path with one input and one output vector, for d_cosim in ngspice.
`timescale 1ns/1ps

module integral_cosim #(
  parameter int          KI         = 1,
  parameter int          ACQ_CYCLES = 256,
  parameter logic [20:0] PRESET     = 21'h10_0000  // fine code 128, fraction 0
) (
  input  logic [2:0] in,   // {early, rst_n, clk}
  output logic [8:0] out   // {dith, fine_int[7:0]}
);

  logic        clk;
  logic        rst_n;
  logic        early;
  logic        acq;
  logic        acq_end;
  logic [15:0] cycles;
  logic [7:0]  fine_int;
  logic        dith;
  logic [20:0] acc_q;

  assign {early, rst_n, clk} = in;

  // ACQUISITION WINDOW
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                  cycles <= 16'd0;
    else if (cycles != 16'hffff) cycles <= cycles + 16'd1;

  assign acq     = (cycles < ACQ_CYCLES - ACQ_CYCLES / 4);
  assign acq_end = !acq && (cycles < ACQ_CYCLES);

  integral_path #(
    .RESET_ACC (PRESET)
  ) u_integral_path (
    .clk      (clk),
    .rst_n    (rst_n),
    .early    (early),
    .run      (1'b1),
    .acq      (acq),
    .ki_x8    (acq_end),
    .ki       (KI[5:0]),
    .load     (1'b0),
    .preset   (PRESET),
    .fine_int (fine_int),
    .dith     (dith),
    .acc_q      (acc_q),
    .sign_early (),
    .sign_valid ()
  );

  assign out = {dith, fine_int};

endmodule
