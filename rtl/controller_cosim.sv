// Controller with one input and one output vector, for d_cosim in ngspice.
`timescale 1ns/1ps

module controller_cosim #(
  parameter logic [7:0] CTRL       = 8'h00,
  parameter logic [7:0] LOOP       = 8'h03,
  parameter logic [7:0] COARSE     = 8'd16,
  parameter logic [7:0] FINE       = 8'd128,
  parameter logic [7:0] FRAC       = 8'd0,
  parameter int         WRITE_CTRL = -1,  // CTRL written at the first edge after reset, -1 none
  parameter int         WRITE_LOOP = -1,  // LOOP written at the second edge, -1 none
  parameter int         LATE_LOOP  = -1,  // LOOP written again at edge LATE_EDGE, -1 none
  parameter int         LATE_EDGE  = 20   // 2..1000
) (
  input  logic [3:0]  in,   // {fb, early, rst_n, clk}
  output logic [19:0] out   // {calfail, lol, locked, vco_en, pp_en, ndiv31, coarse[4:0], dith, fine[7:0]}
);

  logic       clk;
  logic       rst_n;
  logic       early;
  logic       fb;
  logic [9:0] write_step;
  logic [2:0] addr;
  logic [7:0] wdata;
  logic       we;
  logic [7:0] rdata;
  logic [4:0] coarse;
  logic [7:0] fine;
  logic       dith;
  logic       ndiv31;
  logic       pp_en;
  logic       vco_en;
  logic       locked;
  logic       lol;
  logic       calfail;

  assign {fb, early, rst_n, clk} = in;

  // START-UP WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                     write_step <= 10'd0;
    else if (write_step != 10'd1023) write_step <= write_step + 10'd1;

  always_comb begin
    we    = 1'b0;
    addr  = 3'd0;
    wdata = 8'd0;
    if (write_step == 10'd0 && WRITE_CTRL >= 0) begin
      we    = 1'b1;
      wdata = 8'(WRITE_CTRL);
    end else if (write_step == 10'd1 && WRITE_LOOP >= 0) begin
      we    = 1'b1;
      addr  = 3'd1;
      wdata = 8'(WRITE_LOOP);
    end else if (write_step == 10'(LATE_EDGE) && LATE_LOOP >= 0) begin
      we    = 1'b1;
      addr  = 3'd1;
      wdata = 8'(LATE_LOOP);
    end
  end

  controller #(
    .CTRL_RESET   (CTRL),
    .LOOP_RESET   (LOOP),
    .COARSE_RESET (COARSE),
    .FINE_RESET   (FINE),
    .FRAC_RESET   (FRAC)
  ) u_controller (
    .clk     (clk),
    .rst_n   (rst_n),
    .fb      (fb),
    .early   (early),
    .addr    (addr),
    .wdata   (wdata),
    .we      (we),
    .rdata   (rdata),
    .coarse  (coarse),
    .fine    (fine),
    .dith    (dith),
    .ndiv31  (ndiv31),
    .pp_en   (pp_en),
    .vco_en  (vco_en),
    .locked  (locked),
    .lol     (lol),
    .calfail (calfail)
  );

  assign out = {calfail, lol, locked, vco_en, pp_en, ndiv31, coarse, dith, fine};

endmodule
