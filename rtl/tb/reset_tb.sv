// Reset test: counts unknown controller outputs in reset and over the first cycles after it.
`timescale 1ns/1ps

module reset_tb;

  localparam int WIDTH  = 28;   // rdata, coarse, fine, dith, ndiv31, pp_en, vco_en, locked, lol, calfail
  localparam int CYCLES = 400;  // through BIAS_WAIT and VCO_START

  logic clk = 1'b0;
  logic rst_n;
  logic fb = 1'b0;
  logic early = 1'b0;

  logic [WIDTH-1:0] idle_out;
  logic [WIDTH-1:0] start_out;
  logic [WIDTH-1:0] quick_out;

  int unknowns = 0;

  always #4 clk = ~clk;
  always #3.95 fb = ~fb;

  // INSTANCES
  // Product defaults, a start from reset, and a manual warm start from reset.
  controller u_idle (
    .clk (clk), .rst_n (rst_n), .fb (fb), .early (early),
    .addr (3'd4), .wdata (8'd0), .we (1'b0),
    .rdata (idle_out[27:20]), .coarse (idle_out[19:15]), .fine (idle_out[14:7]),
    .dith (idle_out[6]), .ndiv31 (idle_out[5]), .pp_en (idle_out[4]), .vco_en (idle_out[3]),
    .locked (idle_out[2]), .lol (idle_out[1]), .calfail (idle_out[0])
  );

  controller #(.CTRL_RESET (8'h01)) u_start (
    .clk (clk), .rst_n (rst_n), .fb (fb), .early (early),
    .addr (3'd5), .wdata (8'd0), .we (1'b0),
    .rdata (start_out[27:20]), .coarse (start_out[19:15]), .fine (start_out[14:7]),
    .dith (start_out[6]), .ndiv31 (start_out[5]), .pp_en (start_out[4]), .vco_en (start_out[3]),
    .locked (start_out[2]), .lol (start_out[1]), .calfail (start_out[0])
  );

  controller #(.CTRL_RESET (8'h15), .FRAC_RESET (8'h55)) u_quick (
    .clk (clk), .rst_n (rst_n), .fb (fb), .early (early),
    .addr (3'd6), .wdata (8'd0), .we (1'b0),
    .rdata (quick_out[27:20]), .coarse (quick_out[19:15]), .fine (quick_out[14:7]),
    .dith (quick_out[6]), .ndiv31 (quick_out[5]), .pp_en (quick_out[4]), .vco_en (quick_out[3]),
    .locked (quick_out[2]), .lol (quick_out[1]), .calfail (quick_out[0])
  );

  // COUNT
  task automatic count_unknowns();
    for (int index = 0; index < WIDTH; index++) begin
      if (idle_out[index] !== 1'b0 && idle_out[index] !== 1'b1) unknowns++;
      if (start_out[index] !== 1'b0 && start_out[index] !== 1'b1) unknowns++;
      if (quick_out[index] !== 1'b0 && quick_out[index] !== 1'b1) unknowns++;
    end
  endtask

  // rst_n starts unknown and falls, as at power-up, so the asynchronous resets see an edge.
  initial begin
    #0.5 rst_n = 1'b0;
    #0.5 count_unknowns();
    #30 count_unknowns();
    @(negedge clk) rst_n = 1'b1;
    repeat (CYCLES) begin
      @(posedge clk) #1;
      count_unknowns();
      @(negedge clk) #1;
      count_unknowns();
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
