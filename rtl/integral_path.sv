// Bang-bang integral path of the loop with a first-order sigma-delta on the accumulator fraction.
`timescale 1ns/1ps

module integral_path #(
  parameter logic [20:0] RESET_ACC = 21'd0  // accumulator value while rst_n is low
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,      // 1 = feedback leads, oscillator fast
  input  logic        run,
  input  logic        acq,        // KI x64
  input  logic        ki_x8,      // KI x8: the acquisition's last quarter, or a long run of one sign
  input  logic [5:0]  ki,
  input  logic        load,
  input  logic [20:0] preset,
  output logic [7:0]  fine_int,
  output logic        dith,
  output logic [20:0] acc_q,
  output logic        sign_early,  // retimed sign the accumulator uses
  output logic        sign_valid
);

  localparam logic [21:0] ACC_MAX = 22'h1f_ffff;

  logic        early_fall;
  logic        fill_fall;
  logic        early_q;
  logic [11:0] step;
  logic [21:0] acc_up;
  logic [21:0] acc_down;
  logic [21:0] acc_next;
  logic [12:0] phase_q;
  logic [13:0] phase_sum;

  // EARLY/LATE CAPTURE
  // The falling edge gives the bang-bang flop half a cycle to resolve before the sign is used.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      early_fall <= 1'b0;
      fill_fall  <= 1'b0;
    end else begin
      early_fall <= early;
      fill_fall  <= 1'b1;
    end

  // The accumulator waits after reset until a captured sign has been retimed.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      early_q    <= 1'b0;
      sign_valid <= 1'b0;
    end else begin
      early_q    <= early_fall;
      sign_valid <= fill_fall;
    end

  // ACCUMULATOR
  // x64 pulls in the frequency; x8 for the acquisition's last quarter shrinks the x64 limit cycle
  // (about 0.1 code) that the x1 step would take some 270 cycles of one sign to work off.
  assign step     = acq ? {ki, 6'd0} : (ki_x8 ? {3'd0, ki, 3'd0} : {6'd0, ki});
  assign acc_up   = {1'b0, acc_q} + {10'd0, step};
  assign acc_down = {1'b0, acc_q} - {10'd0, step};

  assign acc_next = early_q ? (acc_down[21] ? 22'd0 : acc_down)
                            : ((acc_up > ACC_MAX) ? ACC_MAX : acc_up);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    acc_q <= RESET_ACC;
    else if (load) acc_q <= preset;
    else if (run && sign_valid) acc_q <= acc_next[20:0];

  assign fine_int   = acc_q[20:13];
  assign sign_early = early_q;

  // SIGMA-DELTA
  assign phase_sum = {1'b0, phase_q} + {1'b0, acc_q[12:0]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase_q <= 13'd0;
      dith    <= 1'b0;
    end else begin
      phase_q <= phase_sum[12:0];
      dith    <= phase_sum[13];
    end

endmodule
